# doc generator test input: rows of five benches

[[spec]]
name = "gain"
figure = "response.gain_1m"
min = 1.45
max = 1.70

[[spec]]
name = "ratio"
figure = "response.f3_ratio"
stretch = true

[[spec]]
name = "pm_dm"
figure = "loop.pm_dm_deg"
min = 55
unit = "deg"

[[spec]]
name = "thd"
figure = "thd.thd_dbc"
max = -60
unit = "dBc"

[[spec]]
name = "thd_stretch"
figure = "thd.thd_dbc"
max = -70
unit = "dBc"
stretch = true

[[spec]]
name = "offset_1m"
figure = "offset.vos_1m_mv"
min = -90
max = 90
unit = "mV"
samples = 30
statistic = "3sigma"

[[spec]]
name = "offset_250k"
figure = "offset.vos_250k_mv"
min = -90
max = 90
unit = "mV"
samples = 30
statistic = "3sigma"

[[spec]]
name = "gain_spread"
figure = "matching.gain_spread_db"
unit = "dB"
stretch = true
samples = 30
statistic = "3sigma"

[[spec]]
name = "thd_hot_low"
figure = "thd.thd_dbc"
max = -60
unit = "dBc"
corners = ["ff_cold"]
at = {vdd = 1.08, temp = 105}
