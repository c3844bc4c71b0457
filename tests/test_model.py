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


def test_noise_density_reproduces_the_total():
    en, fn, q = 120e-9, 1.1e6, 0.66
    frequency = np.geomspace(1e3, 1e6, 3001)
    shaped = model.integrate(frequency, en * np.sqrt(model.butterworth_power(frequency, fn, q)), 1e3, 1e6)
    sources = 20e-6
    total = math.hypot(shaped, sources)
    assert model.noise_density(total, sources, fn, q) == pytest.approx(en, rel=1e-4)
    assert model.noise_density(total, 0, fn, q) > en


def test_noise_density_fails_when_the_sources_exceed_the_total():
    with pytest.raises(MeasurementError):
        model.noise_density(50e-6, 60e-6, 1e6, 0.7)


def test_cubic_recovers_a_compressive_coefficient():
    time = np.linspace(0, 40e-6, 40001)
    x = 0.4 * np.cos(2 * np.pi * 100e3 * time)
    a3, hd3 = model.cubic(time, x - 0.02 * x ** 3)
    assert a3 == pytest.approx(0.02, rel=0.01)
    assert hd3 == pytest.approx(20 * math.log10(0.02 * 0.4 ** 2 / 4), abs=0.05)


def test_cubic_of_a_clean_tone_is_small():
    time = np.linspace(0, 40e-6, 40001)
    a3, _ = model.cubic(time, 0.4 * np.cos(2 * np.pi * 100e3 * time))
    assert a3 < 1e-6


def test_model_card_names_both_modes():
    values = {"g": 1.57, "fn": 1.1e6, "q": 0.66, "en": 1.1e-7, "a3": 0.003}
    card = model.model_card({"1m": values, "250k": dict(values, fn=2.7e5)})
    assert card.startswith(".model skamix_fit skamix_va ")
    assert "fn1=1.1e+06" in card and "fn0=270000" in card and "G0=1.57" in card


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


def test_bench_runs_every_deck_in_its_own_folder_and_raises_the_first_failure(tmp_path):
    bench = model.Bench(tmp_path, None, None)
    good = "* good\nr1 a 0 1\nv1 a 0 1\n.control\nop\nwrdata out.txt v(a)\n.endc\n.end\n"
    broken = "* broken\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasurementError, match="broken"):
        bench.simulate([("broken", broken, []), ("good", good, ["out.txt"])])
    assert (tmp_path / "good" / "out.txt").exists()
    assert "good" in bench.cpu and "broken" not in bench.cpu
