import math
import numpy as np
import pytest

from skamix_meas import MeasurementError, model

DECK = """* beam: a bench deck
.include ../netlist/skamix.spice
.include fixture.spice
.include dut.spice

.param step=5n
.control
tran 1n 1u
.endc
"""


def localise(text=DECK, overrides=None):
    return model.localise(text, "/h/header.spice", "/h/cells.spice", "/r/netlist/skamix.spice",
                          "/r/benches/fixture.spice", "/r/benches/dut.spice", overrides)


# deck rewriting

def test_localise_points_includes_at_the_corner_and_keeps_the_title_first():
    lines = localise().splitlines()
    assert lines[0] == "* beam: a bench deck"
    assert lines[1:6] == [".include /h/header.spice", ".include /h/cells.spice", ".include /r/netlist/skamix.spice",
                          ".include /r/benches/fixture.spice", ".include /r/benches/dut.spice"]
    assert ".param step=5n" in lines


def test_localise_puts_overrides_after_the_decks_own_parameters():
    lines = localise(overrides={"fast": 0, "step": "10n"}).splitlines()
    assert lines.index(".param step=10n") == lines.index(".control") - 1 > lines.index(".param step=5n")
    assert lines.index(".param fast=0") > lines.index(".include /r/benches/dut.spice")


def test_localise_appends_overrides_to_a_deck_without_control():
    lines = localise(DECK.split(".control")[0], overrides={"fast": 0}).splitlines()
    assert lines[-1] == ".param fast=0"


def test_localise_fails_on_a_missing_include():
    with pytest.raises(MeasurementError, match="fixture.spice"):
        localise(DECK.replace(".include fixture.spice\n", ""))


def test_localise_fails_on_a_repeated_include():
    with pytest.raises(MeasurementError, match="twice"):
        localise(DECK.replace(".include dut.spice", ".include dut.spice\n.include dut.spice"))


def test_localise_fails_without_a_title():
    with pytest.raises(MeasurementError, match="title"):
        localise(DECK.split("\n", 1)[1])


# fits

def test_butterworth_cutoff_is_the_natural_frequency():
    assert model.biquad_cutoff(1e6, 1 / math.sqrt(2)) == pytest.approx(1e6, rel=1e-12)


def test_cutoff_of_a_critically_damped_biquad():
    assert model.biquad_cutoff(1e6, 0.5) == pytest.approx(1e6 * math.sqrt(math.sqrt(2) - 1), rel=1e-12)
    assert model.biquad_cutoff(1e6, 0.9) > 1e6


def test_cutoff_needs_positive_values():
    with pytest.raises(MeasurementError):
        model.biquad_cutoff(1e6, 0)


def response(gain, natural, quality):
    frequency = np.geomspace(1e3, 20e6, 400)
    s = 1j * frequency / natural
    return frequency, gain / (s * s + s / quality + 1)


def test_fit_response_returns_the_channel_gain_natural_frequency_and_q():
    g, fn, q, f3 = model.fit_response(*response(8 * 1.57, 1.1e6, 0.66))
    assert g == pytest.approx(1.57, rel=1e-4)
    assert fn == pytest.approx(1.1e6, rel=1e-3)
    assert q == pytest.approx(0.66, rel=1e-3)
    assert f3 == pytest.approx(model.biquad_cutoff(1.1e6, 0.66), rel=2e-3)


def test_fit_response_rejects_an_inverted_output():
    with pytest.raises(MeasurementError, match="inverted"):
        model.fit_response(*response(-8 * 1.57, 1.1e6, 0.66))


FREQUENCY = np.geomspace(1e3, 1e6, 121)


def noise_spectrum(white, corner, natural=1.1e6, quality=0.66, sources=0.0, frequency=FREQUENCY):
    power = model.butterworth_power(frequency, natural, quality)
    return frequency, np.sqrt((white ** 2 * (1 + corner / frequency) + sources ** 2) * power)


def test_fit_noise_recovers_white_density_and_corner():
    frequency, sources = noise_spectrum(0, 0, sources=40e-9)
    _, total = noise_spectrum(110e-9, 30e3, sources=40e-9)
    en, ef = model.fit_noise([(frequency, total)], [(frequency, sources)], 1.1e6, 0.66)
    assert en == pytest.approx(110e-9, rel=1e-3)
    assert ef == pytest.approx(110e-9 * math.sqrt(30), rel=1e-3)
    assert model.corner_hz(en, ef) == pytest.approx(30e3, rel=2e-3)


def test_fit_noise_matches_the_power_below_30_khz_and_over_the_band():
    frequency, sources = noise_spectrum(0, 0, sources=40e-9)
    _, total = noise_spectrum(110e-9, 30e3, sources=40e-9)
    en, ef = model.fit_noise([(frequency, total)], [(frequency, sources)], 1.1e6, 0.66)
    fine = np.geomspace(1e3, 1e6, 4001)
    power = model.butterworth_power(fine, 1.1e6, 0.66)
    fitted = np.sqrt((en ** 2 + ef ** 2 * 1e3 / fine + (40e-9) ** 2) * power)
    for band in (model.LOW_BAND, model.NOISE_BAND):
        assert model.integrate(fine, fitted, *band) == pytest.approx(model.integrate(frequency, total, *band), rel=1e-3)


def test_fit_noise_averages_the_switch_states_in_power():
    frequency, sources = noise_spectrum(0, 0, sources=40e-9)
    low = noise_spectrum(110e-9 * math.sqrt(0.5), 30e3, sources=40e-9)
    high = noise_spectrum(110e-9 * math.sqrt(1.5), 30e3, sources=40e-9)
    for states in ([low, high], [high, low]):
        en, ef = model.fit_noise(states, [(frequency, sources)] * 2, 1.1e6, 0.66)
        assert en == pytest.approx(110e-9, rel=1e-3)
        assert ef == pytest.approx(110e-9 * math.sqrt(30), rel=1e-3)


def test_fit_noise_of_a_white_spectrum_has_no_flicker_term():
    frequency, sources = noise_spectrum(0, 0, sources=40e-9)
    _, total = noise_spectrum(110e-9, 0, sources=40e-9)
    en, ef = model.fit_noise([(frequency, total)], [(frequency, sources)], 1.1e6, 0.66)
    assert en == pytest.approx(110e-9, rel=1e-3)
    assert ef < 2e-9


def test_fit_noise_fails_when_the_sources_exceed_the_total():
    frequency, sources = noise_spectrum(0, 0, sources=40e-9)
    _, total = noise_spectrum(110e-9, 30e3, sources=40e-9)
    with pytest.raises(MeasurementError, match="exceed"):
        model.fit_noise([(frequency, sources)], [(frequency, total)], 1.1e6, 0.66)


def test_fit_noise_fails_on_a_spectrum_steeper_than_flicker():
    frequency, sources = noise_spectrum(0, 0, sources=40e-9)
    power = model.butterworth_power(frequency, 1.1e6, 0.66)
    total = np.sqrt((1e-6 ** 2 * (1e3 / frequency) ** 3 + 10e-9 ** 2 + 40e-9 ** 2) * power)
    with pytest.raises(MeasurementError, match="faster than 1/f"):
        model.fit_noise([(frequency, total)], [(frequency, sources)], 1.1e6, 0.66)


def test_fit_noise_fails_on_a_short_or_garbled_spectrum():
    frequency, sources = noise_spectrum(0, 0, sources=40e-9)
    _, total = noise_spectrum(110e-9, 30e3, sources=40e-9)
    short = frequency < 500e3
    with pytest.raises(MeasurementError):
        model.fit_noise([(frequency[short], total[short])], [(frequency, sources)], 1.1e6, 0.66)
    with pytest.raises(MeasurementError):
        model.fit_noise([(frequency, np.where(frequency > 1e4, np.nan, total))], [(frequency, sources)], 1.1e6, 0.66)
    with pytest.raises(MeasurementError):
        model.fit_noise([], [(frequency, sources)], 1.1e6, 0.66)


def test_corner_needs_a_white_density():
    with pytest.raises(MeasurementError):
        model.corner_hz(0.0, 600e-9)


def distorted(time, a3, phase_deg=70.0, amplitude=0.4):
    x = amplitude * np.cos(2 * np.pi * 100e3 * time + np.radians(phase_deg))
    return x - a3 * x ** 3


def test_cubic_recovers_a_compressive_or_an_expanding_coefficient():
    time = np.linspace(0, 22e-6, 22001)
    for a3 in (0.02, -0.02, 0.004):
        for phase in (0.0, 70.0):
            assert model.cubic(time, distorted(time, a3, phase), 100e3, 12e-6, 22e-6) == pytest.approx(a3, rel=1e-3)


def test_cubic_of_a_clean_tone_is_small():
    time = np.linspace(0, 22e-6, 22001)
    assert abs(model.cubic(time, distorted(time, 0.0), 100e3, 12e-6, 22e-6)) < 1e-6


def test_cubic_needs_the_window_in_the_record():
    time = np.linspace(0, 22e-6, 22001)
    with pytest.raises(MeasurementError):
        model.cubic(time, distorted(time, 0.02), 100e3, 12e-6, 30e-6)


def write_running(folder, time, difference):
    folder.mkdir(exist_ok=True)
    lines = ["time v(outp) v(outn)"] + [f"{t:.12e} {0.6 + d / 2:.12e} {0.6 - d / 2:.12e}" for t, d in zip(time, difference)]
    (folder / "running.txt").write_text("\n".join(lines) + "\n")


def test_running_cubic_reads_the_last_period_under_the_mixing_ripple(tmp_path):
    time = np.linspace(0, 24e-6, 48001)
    ripple = 0.03 * np.cos(2 * np.pi * 10.1e6 * time)
    early, late = distorted(time, 0.05) + ripple, distorted(time, -0.01) + ripple
    write_running(tmp_path, time, np.where(time < 14e-6, early, late))
    a3, figures = model.running_cubic(tmp_path, "250k")
    assert a3 == pytest.approx(-0.01, rel=2e-3)
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(0.01 * 0.4 ** 2 / 4), abs=0.05)
    write_running(tmp_path, time, np.where(time < 14e-6, late, early))
    assert model.running_cubic(tmp_path, "250k")[0] == pytest.approx(0.05, rel=2e-3)


def test_running_cubic_fails_on_a_short_or_missing_record(tmp_path):
    time = np.linspace(0, 15e-6, 30001)
    write_running(tmp_path / "short", time, distorted(time, 0.02))
    with pytest.raises(MeasurementError):
        model.running_cubic(tmp_path / "short", "1m")
    with pytest.raises(MeasurementError, match="no such file"):
        model.running_cubic(tmp_path / "missing", "1m")


def test_model_card_names_both_modes():
    values = {"g": 1.57, "fn": 1.1e6, "q": 0.66, "en": 1.1e-7, "ef": 6e-7, "a3": 0.003}
    card = model.model_card({"1m": values, "250k": dict(values, fn=2.7e5, ef=1.5e-6, a3=-0.002)})
    assert card.startswith(".model skamix_fit skamix_va ")
    assert "fn1=1.1e+06" in card and "fn0=270000" in card and "G0=1.57" in card
    assert "ef1=6e-07" in card and "ef0=1.5e-06" in card
    assert "a31=0.003" in card and "a30=-0.002" in card


# the 0.3 dB row

def test_amplitude_error_of_a_model_that_reads_too_high_or_too_low():
    assert model.amplitude_error_db(1.04, 1.0) > 0.3
    assert model.amplitude_error_db(0.96, 1.0) > 0.3
    assert model.amplitude_error_db(1.02, 1.0) == pytest.approx(20 * math.log10(1.02), rel=1e-12)
    assert model.amplitude_error_db(1.0, 1.02) == pytest.approx(20 * math.log10(1.02), rel=1e-12)


def test_amplitude_error_needs_positive_amplitudes():
    with pytest.raises(MeasurementError):
        model.amplitude_error_db(0.0, 1.0)


# runs

def test_run_fails_when_the_deck_writes_nothing(tmp_path):
    with pytest.raises(MeasurementError, match="wrote no"):
        model.run(tmp_path, "quiet", "* quiet\nr1 a 0 1\nv1 a 0 1\n.control\nop\n.endc\n.end\n", ["out.txt"])


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(MeasurementError):
        model.run(tmp_path, "broken", "* broken\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n", [])


def test_main_needs_the_signoff_folders(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["model"]) == 2


def test_bench_noise_needs_both_switch_states(tmp_path):
    folder = tmp_path / "noise_1m"
    folder.mkdir()
    (folder / "noise_1.txt").write_text("frequency onoise_spectrum\n1e3 1e-7\n1e6 1e-7\n")
    with pytest.raises(MeasurementError, match="noise_0.txt"):
        model.Bench(tmp_path, None, None).spectra("noise_1m")


def test_bench_runs_every_deck_in_its_own_folder_and_raises_the_first_failure(tmp_path):
    bench = model.Bench(tmp_path, None, None)
    good = "* good\nr1 a 0 1\nv1 a 0 1\n.control\nop\nwrdata out.txt v(a)\n.endc\n.end\n"
    broken = "* broken\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasurementError, match="broken"):
        bench.simulate([("broken", broken, []), ("good", good, ["out.txt"])])
    assert (tmp_path / "good" / "out.txt").exists()
    assert "good" in bench.cpu and "broken" not in bench.cpu
