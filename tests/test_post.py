import math

import numpy as np
import pytest

from skamix_meas import MeasurementError, post


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_complex(path, frequency, name, values):
    lines = [f"frequency {name} {name}"]
    lines += [f"{f:.12e} {v.real:.12e} {v.imag:.12e}" for f, v in zip(frequency, values)]
    path.write_text("\n".join(lines) + "\n")


def write_outputs(path, time, difference, common=0.6):
    write_table(path, {"time": time, "v(outp)": common + difference / 2, "v(outn)": common - difference / 2})


def tone(time, amplitude, phase_deg, frequency=post.BASEBAND_HZ):
    return amplitude * np.cos(2 * np.pi * frequency * time + np.radians(phase_deg))


TIME = np.linspace(0, 6e-6, 6001)


# ideal output

def test_ideal_single_channel_amplitude_and_phase():
    ideal = post.ideal_baseband([25e-3], [0.0], [0.0])
    assert abs(ideal) == pytest.approx(25e-3 * abs(post.butterworth(0.5e6)), rel=1e-9)
    assert abs(post.butterworth(0.5e6)) == pytest.approx(1 / math.sqrt(1 + 0.5 ** 4), rel=1e-9)


def test_ideal_sequence_delay_advances_phase_by_nine_degrees_a_step():
    early = post.ideal_baseband([25e-3], [0.0], [0.0])
    late = post.ideal_baseband([25e-3], [0.0], [5e-9])
    assert math.degrees(np.angle(late / early)) == pytest.approx(9.0, abs=1e-9)


def test_ideal_steered_beam_loses_a_tenth_of_a_db():
    lags = 20e-9 * np.arange(8)
    steered = post.ideal_baseband([25e-3] * 8, -360 * post.TONE_HZ * lags, lags)
    aligned = post.ideal_baseband([25e-3] * 8, [0.0] * 8, [0.0] * 8)
    assert 20 * math.log10(abs(steered) / abs(aligned)) == pytest.approx(-0.089, abs=0.002)


def test_ideal_needs_matching_channels():
    with pytest.raises(MeasurementError):
        post.ideal_baseband([25e-3, 25e-3], [0.0], [0.0])


# transient benches

def test_beam_reads_error_and_phase(tmp_path):
    lags = 20e-9 * np.arange(8)
    ideal = post.ideal_baseband([25e-3] * 8, -360 * post.TONE_HZ * lags, lags)
    measured = 1.1 * abs(ideal)
    write_outputs(tmp_path / "beam.txt", TIME, tone(TIME, measured, math.degrees(np.angle(ideal)) + 12))
    figures = post.beam(tmp_path)
    assert figures["error_db"] == pytest.approx(20 * math.log10(1.1), abs=1e-3)
    assert figures["phase_error_deg"] == pytest.approx(12, abs=0.05)


def test_beam_sees_an_inverted_output(tmp_path):
    lags = 20e-9 * np.arange(8)
    ideal = post.ideal_baseband([25e-3] * 8, -360 * post.TONE_HZ * lags, lags)
    write_outputs(tmp_path / "beam.txt", TIME, -tone(TIME, abs(ideal), math.degrees(np.angle(ideal))))
    assert abs(post.beam(tmp_path)["phase_error_deg"]) == pytest.approx(180, abs=0.05)


def test_phase_step_sign(tmp_path):
    write_outputs(tmp_path / "phase_0.txt", TIME, tone(TIME, 0.1, 30))
    write_outputs(tmp_path / "phase_1.txt", TIME, tone(TIME, 0.1, 39))
    assert post.phase(tmp_path)["step_deg"] == pytest.approx(9, abs=0.01)
    write_outputs(tmp_path / "phase_1.txt", TIME, tone(TIME, 0.1, 21))
    assert post.phase(tmp_path)["step_deg"] == pytest.approx(-9, abs=0.01)


def test_summation_ratio_both_ways(tmp_path):
    write_outputs(tmp_path / "summation_1.txt", TIME, tone(TIME, 0.02, 0))
    write_outputs(tmp_path / "summation_8.txt", TIME, tone(TIME, 0.16 * 0.9, 5))
    assert post.summation(tmp_path)["error_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-3)
    write_outputs(tmp_path / "summation_8.txt", TIME, tone(TIME, 0.16 * 1.2, 5))
    assert post.summation(tmp_path)["error_db"] == pytest.approx(20 * math.log10(1.2), abs=1e-3)


def test_thd_of_known_harmonics(tmp_path):
    time = np.linspace(0, 40e-6, 40001)
    signal = tone(time, 0.4, 0, 100e3) + tone(time, 0.4e-3, 10, 200e3) + tone(time, 0.4e-3 * 10 ** (5 / 20), 0, 300e3)
    write_outputs(tmp_path / "thd.txt", time, signal)
    expected = 20 * math.log10(math.hypot(1e-3, 1e-3 * 10 ** (5 / 20)))
    assert post.thd(tmp_path)["thd_dbc"] == pytest.approx(expected, abs=0.02)


def test_startup_takes_the_later_mode_separately(tmp_path):
    time = np.linspace(0, 25e-6, 2501)
    fast = 0.6 + 0.5 * np.exp(-time / 1e-6)
    slow = 0.6 - 0.5 * np.exp(-time / 3e-6)
    write_outputs(tmp_path / "startup_1.txt", time, 0 * time, fast)
    write_outputs(tmp_path / "startup_0.txt", time, 0 * time, slow)
    first, second = post.startup(tmp_path)["settle_us"]
    assert first == pytest.approx(math.log(0.5 / 0.03), abs=0.02)
    assert second == pytest.approx(3 * math.log(0.5 / 0.03), abs=0.05)


def test_startup_that_never_settles_fails(tmp_path):
    time = np.linspace(0, 25e-6, 2501)
    write_outputs(tmp_path / "startup_1.txt", time, 0 * time, 0.5 + 0 * time)
    write_outputs(tmp_path / "startup_0.txt", time, 0 * time, 0.6 + 0 * time)
    with pytest.raises(MeasurementError):
        post.startup(tmp_path)


def test_offset_sign_and_modes(tmp_path):
    time = np.linspace(0, 4e-6, 40001)
    ripple = 0.01 * np.sin(2 * np.pi * 5e6 * time)
    write_outputs(tmp_path / "offset_1.txt", time, 0.012 + ripple)
    write_outputs(tmp_path / "offset_0.txt", time, -0.030 + ripple)
    figures = post.offset(tmp_path)
    assert figures["vos_1m_mv"] == pytest.approx(12, abs=0.01)
    assert figures["vos_250k_mv"] == pytest.approx(-30, abs=0.01)


def test_offset_reads_each_mode_after_its_own_settle(tmp_path):
    short, long = np.linspace(0, 2e-6, 20001), np.linspace(0, 3e-6, 30001)
    write_outputs(tmp_path / "offset_1.txt", short, np.where(short < 1e-6, 0.5, 0.012))
    write_outputs(tmp_path / "offset_0.txt", long, np.where(long < 2e-6, 0.5, -0.030))
    figures = post.offset(tmp_path)
    assert figures["vos_1m_mv"] == pytest.approx(12, abs=0.05)
    assert figures["vos_250k_mv"] == pytest.approx(-30, abs=0.05)
    write_outputs(tmp_path / "offset_0.txt", short, np.where(short < 1e-6, 0.5, -0.030))
    with pytest.raises(MeasurementError):
        post.offset(tmp_path)


def test_power_average(tmp_path):
    time = np.linspace(0, 3e-6, 30001)
    write_table(tmp_path / "power_1.txt", {"time": time, "supply": 1.8e-3 + 0.5e-3 * np.sin(2 * np.pi * 5e6 * time)})
    write_table(tmp_path / "power_0.txt", {"time": time, "supply": 0.9e-3 + 0 * time})
    figures = post.power(tmp_path)
    assert figures["power_1m_mw"] == pytest.approx(1.8, abs=1e-4)
    assert figures["power_250k_mw"] == pytest.approx(0.9, abs=1e-4)


# frequency-domain benches

def biquad_table(path, gain, natural, quality):
    frequency = np.logspace(3, 7, 161)
    s = 1j * frequency / natural
    response = gain / (s * s + s / quality + 1)
    write_complex(path, frequency, "h", response)


def test_response_reads_gain_cutoff_and_q(tmp_path):
    biquad_table(tmp_path / "response_1.txt", 8 * 1.57, 1e6, 1 / math.sqrt(2))
    biquad_table(tmp_path / "response_0.txt", 8 * 1.55, 0.25e6, 0.6)
    figures = post.response(tmp_path)
    assert figures["gain_1m"] == pytest.approx(1.57, rel=1e-3)
    assert figures["gain_250k"] == pytest.approx(1.55, rel=1e-3)
    assert figures["f3_1m_khz"] == pytest.approx(1000, rel=2e-3)
    assert figures["q_1m"] == pytest.approx(0.7071, abs=1e-3)
    assert figures["q_250k"] == pytest.approx(0.6, abs=1e-3)
    assert figures["f3_ratio"] < 0.25


def test_loop_reads_both_positions(tmp_path):
    frequency = np.logspace(2, 9, 141)
    for position, pole in ((1, 1e6), (0, 3e6)):
        for mode in ("dm", "cm"):
            s = 1j * frequency
            gain = 1e3 / ((1 + s / 1e3) * (1 + s / (2 * np.pi * pole)))
            write_complex(tmp_path / f"loop_{mode}_{position}_v.txt", frequency, "tv", gain)
            write_complex(tmp_path / f"loop_{mode}_{position}_i.txt", frequency, "ti", 1e9 + 0j * frequency)
    figures = post.loop(tmp_path)
    assert len(figures["pm_dm_deg"]) == 2
    assert figures["pm_dm_deg"][0] < figures["pm_dm_deg"][1]


# noise

def test_noise_shares_add_parts_only(tmp_path):
    lines = [
        "onoise_total = 5.0e-05",
        "onoise_total_n.xdut.xch0.xr1p.nr1 = 9.9e-05",
        "onoise_total_n.xdut.xch0.xr1p.nr1_body thermal noise = 3.0e-05",
        "onoise_total_n.xdut.xch0.xr1p.nr1_end 1 resistance thermal noise = 0.0e+00",
        "onoise_total_n.xdut.xota.xina.nsg13_lv_pmos = 7.0e-05",
        "onoise_total_n.xdut.xota.xina.nsg13_lv_pmos_flicker = 4.0e-05",
        "onoise_total_n.xdut.xota.xina.nsg13_lv_pmos_idid = 3.0e-05",
    ]
    (tmp_path / "parts.txt").write_text("\n".join(lines) + "\n")
    shares = post.noise_shares(tmp_path / "parts.txt")
    assert shares["resistor"] == pytest.approx(3e-5)
    assert shares["transistor"] == pytest.approx(5e-5)


def test_noise_shares_need_the_file(tmp_path):
    with pytest.raises(MeasurementError):
        post.noise_shares(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("no noise here\n")
    with pytest.raises(MeasurementError):
        post.noise_shares(tmp_path / "empty.txt")


def running_record(time, third_dbc, second_dbc=-90.0):
    signal = tone(time, 0.4, -90, 100e3) + tone(time, 0.4 * 10 ** (third_dbc / 20), 30, 300e3)
    signal += tone(time, 0.4 * 10 ** (second_dbc / 20), 0, 200e3) + tone(time, 0.03, 0, 10.1e6)
    return signal


def test_running_reads_harmonics_under_the_mixing_ripple(tmp_path):
    time = np.linspace(0, 24e-6, 96001)
    write_outputs(tmp_path / "running.txt", time, running_record(time, -70.0))
    figures = post.running(tmp_path, "250k")
    assert figures["hd3_dbc"] == pytest.approx(-70.0, abs=0.05)
    assert figures["thd_dbc"] == pytest.approx(10 * math.log10(10 ** -7 + 10 ** -9), abs=0.05)
    assert figures["baseband_mv"] == pytest.approx(400, abs=0.1)


def test_running_takes_the_last_period(tmp_path):
    time = np.linspace(0, 16e-6, 64001)
    early = running_record(time, -50.0)
    late = running_record(time, -75.0)
    write_outputs(tmp_path / "running.txt", time, np.where(time < 6e-6, early, late))
    assert post.running(tmp_path, "1m")["hd3_dbc"] == pytest.approx(-75.0, abs=0.05)
    write_outputs(tmp_path / "running.txt", time, np.where(time < 6e-6, late, early))
    assert post.running(tmp_path, "1m")["hd3_dbc"] == pytest.approx(-50.0, abs=0.05)


def test_running_record_shorter_than_the_settle_fails(tmp_path):
    time = np.linspace(0, 20e-6, 80001)
    write_outputs(tmp_path / "running.txt", time, running_record(time, -70.0))
    assert post.running(tmp_path, "1m")["hd3_dbc"] == pytest.approx(-70.0, abs=0.05)
    with pytest.raises(MeasurementError, match="settle"):
        post.running(tmp_path, "250k")
    with pytest.raises(MeasurementError, match="mode"):
        post.running(tmp_path, "2m")


def test_running_reads_the_largest_line_above_the_band(tmp_path):
    time = np.linspace(0, 16e-6, 64001)
    write_outputs(tmp_path / "running.txt", time, running_record(time, -70.0) + tone(time, 0.4 * 10 ** -2.2, 0, 9.9e6))
    figures = post.running(tmp_path, "1m")
    assert figures["out_of_band_dbc"] == pytest.approx(20 * math.log10(0.03 / 0.4), abs=0.1)
    assert figures["out_of_band_mhz"] == pytest.approx(10.1)
    write_outputs(tmp_path / "running.txt", time, running_record(time, -70.0) + tone(time, 0.4 * 10 ** -1.0, 0, 9.9e6))
    figures = post.running(tmp_path, "1m")
    assert figures["out_of_band_dbc"] == pytest.approx(-20.0, abs=0.1)
    assert figures["out_of_band_mhz"] == pytest.approx(9.9)


def test_running_band_follows_the_mode(tmp_path):
    time = np.linspace(0, 24e-6, 96001)
    write_outputs(tmp_path / "running.txt", time, running_record(time, -20.0))
    assert post.running(tmp_path, "250k")["out_of_band_mhz"] == pytest.approx(0.3)
    assert post.running(tmp_path, "1m")["out_of_band_mhz"] == pytest.approx(10.1)


def edge_record(time, third_dbc, fourth_dbc=-70.0):
    signal = tone(time, 0.4, -90, 500e3) + tone(time, 0.4 * 10 ** (third_dbc / 20), 30, 1.5e6)
    return signal + tone(time, 0.4 * 10 ** (fourth_dbc / 20), 0, 4.5e6) + tone(time, 0.03, 0, 10.5e6)


def test_running_edge_reads_the_third_harmonic_alone(tmp_path):
    time = np.linspace(0, 10e-6, 40001)
    write_outputs(tmp_path / "running.txt", time, edge_record(time, -62.0))
    figures = post.running_edge(tmp_path)
    assert figures["hd3_dbc"] == pytest.approx(-62.0, abs=0.05)
    assert figures["baseband_mv"] == pytest.approx(400, abs=0.1)


def test_running_edge_takes_the_last_two_periods(tmp_path):
    time = np.linspace(0, 10e-6, 40001)
    early, late = edge_record(time, -45.0), edge_record(time, -65.0)
    write_outputs(tmp_path / "running.txt", time, np.where(time < 6e-6, early, late))
    assert post.running_edge(tmp_path)["hd3_dbc"] == pytest.approx(-65.0, abs=0.05)
    write_outputs(tmp_path / "running.txt", time, np.where(time < 6e-6, late, early))
    assert post.running_edge(tmp_path)["hd3_dbc"] == pytest.approx(-45.0, abs=0.05)


def test_running_edge_record_too_short_fails(tmp_path):
    time = np.linspace(0, 9e-6, 36001)
    write_outputs(tmp_path / "running.txt", time, edge_record(time, -62.0))
    with pytest.raises(MeasurementError):
        post.running_edge(tmp_path)


# command line

def test_main_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "beam"]) == 2
    assert post.main(["post", "nobench"]) == 2


def test_main_with_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "beam.txt").write_text("time v(outp) v(outn)\n0 0.6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "beam"]) == 1


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_outputs(tmp_path / "phase_0.txt", TIME, tone(TIME, 0.1, 0))
    write_outputs(tmp_path / "phase_1.txt", TIME, tone(TIME, 0.1, 9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "phase"]) == 0
    assert capsys.readouterr().out.strip() == "step_deg = 9"
