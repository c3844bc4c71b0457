# doc generator test input: two crossings over the rows of sweep_rows.toml
include = "tests/cases/sweep_rows.toml"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_low_hot_bcs"
process = "ss"
vdd = 1.08
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "fs_low_hot"
process = "fs"
vdd = 1.08
temp = 105
