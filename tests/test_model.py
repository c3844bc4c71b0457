import math
import re
import subprocess
import numpy as np
import pytest

from skamix_meas import MeasurementError, model, post
from skamix_meas.iq import complex_baseband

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


def write_held(folder, time, difference):
    folder.mkdir(exist_ok=True)
    lines = ["time v(outp) v(outn)"] + [f"{t:.12e} {0.6 + d / 2:.12e} {0.6 - d / 2:.12e}" for t, d in zip(time, difference)]
    (folder / "thd.txt").write_text("\n".join(lines) + "\n")


def test_held_cubic_reads_the_window_of_the_thd_bench(tmp_path):
    time = np.linspace(0, 40e-6, 8001)
    early, late = distorted(time, 0.05), distorted(time, -0.01)
    write_held(tmp_path, time, np.where(time < 20e-6, early, late))
    a3, hd3, thd = model.held_cubic(tmp_path)
    assert a3 == pytest.approx(-0.01, rel=2e-3)
    assert hd3 == pytest.approx(20 * math.log10(0.01 * 0.4 ** 2 / 4), abs=0.05)
    assert thd == pytest.approx(hd3, abs=0.01)
    write_held(tmp_path, time, np.where(time < 20e-6, late, early))
    assert model.held_cubic(tmp_path)[0] == pytest.approx(0.05, rel=2e-3)


def test_held_cubic_fails_on_a_short_or_missing_record(tmp_path):
    time = np.linspace(0, 35e-6, 7001)
    write_held(tmp_path / "short", time, distorted(time, 0.02))
    with pytest.raises(MeasurementError):
        model.held_cubic(tmp_path / "short")
    with pytest.raises(MeasurementError, match="no such file"):
        model.held_cubic(tmp_path / "missing")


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


# model I/Q

BEAM_DECK = """* beam: a bench deck
.include ../netlist/skamix.spice
.include fixture.spice
.include dut.spice

.param step=5n
.control
save outp outn
tran 0.2n 6u 0 1n
wrdata beam.txt v(outp) v(outn)
.endc
"""


def iq_deck(text=BEAM_DECK, overrides=None):
    return model.iq_deck(text, "/h/header.spice", "/h/card.spice", "/h/dut_iq.spice", overrides)


def test_iq_deck_runs_the_pair_and_writes_both_branches():
    lines = iq_deck(overrides={"fast": 0}).splitlines()
    assert lines[0] == "* beam: a bench deck"
    assert f".include {model.ROOT / 'netlist/skamix_iq_model.spice'}" in lines
    assert ".include /h/dut_iq.spice" in lines and ".include /h/card.spice" in lines
    assert "save outp outn outqp outqn" in lines
    assert f"wrdata {model.IQ_OUTPUT} v(outp) v(outn) v(outqp) v(outqn)" in lines
    assert "wrdata beam.txt v(outp) v(outn)" not in lines
    assert lines.index(".param fast=0") == lines.index(".control") - 1


@pytest.mark.parametrize("old", ["save outp outn\n", "wrdata beam.txt v(outp) v(outn)\n"])
def test_iq_deck_fails_without_the_lines_that_it_rewrites(old):
    with pytest.raises(MeasurementError, match="one expected"):
        iq_deck(BEAM_DECK.replace(old, ""))
    with pytest.raises(MeasurementError, match="one expected"):
        iq_deck(BEAM_DECK.replace(old, old + old))


def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt {name} (.*)$", text, flags=re.MULTILINE)
    assert match, f"{path} holds no subckt {name}"
    return match[1].split()


def test_model_pair_has_the_ports_of_the_iq_top_level():
    ports = subckt_ports(model.ROOT / "netlist/skamix_iq_model.spice", "skamix_iq_model")
    assert ports == subckt_ports(model.ROOT / "netlist/skamix_iq.spice", "skamix_iq")
    instance = re.sub(r"\n\+", " ", model.IQ_DUT)
    xdut = re.search(r"^xdut (.*) skamix_iq_model$", instance, flags=re.MULTILINE)[1].split()
    assert len(xdut) == len(ports)
    assert dict(zip(ports, xdut))["seqq3"] == "seqq3" and dict(zip(ports, xdut))["seqi3"] == "seq3"
    assert dict(zip(ports, xdut))["outip"] == "outp" and dict(zip(ports, xdut))["outqn"] == "outqn"


def test_quadrature_sequences_run_a_quarter_period_ahead_of_each_channel():
    for channel in range(8):
        assert f"xq{channel} seqq{channel} quadrature sd={{sd{channel}}}" in model.IQ_DUT
    assert "{sd+0.75*sper}" in model.IQ_DUT


def cosine_phasor(amplitude, phase_deg):
    return amplitude * np.exp(1j * np.radians(phase_deg))


def test_quadrature_puts_a_lagging_q_on_the_positive_sideband():
    positive, negative = complex_baseband(cosine_phasor(0.2, 30.0), cosine_phasor(0.2, -60.0))
    assert positive == pytest.approx(cosine_phasor(0.2, 30.0), abs=1e-12)
    assert abs(negative) < 1e-12


def test_quadrature_puts_a_leading_q_on_the_negative_sideband():
    positive, negative = complex_baseband(cosine_phasor(0.2, 30.0), cosine_phasor(0.2, 120.0))
    assert abs(positive) < 1e-12
    assert abs(negative) == pytest.approx(0.2, rel=1e-12)


def test_image_rejection_of_a_gain_imbalance():
    in_phase = cosine_phasor(0.2, 30.0)
    for gain in (0.99, 1 / 0.99):
        positive, negative = complex_baseband(in_phase, -1j * gain * in_phase)
        expected = 20 * math.log10(abs((1 + gain) / (1 - gain)))
        assert model.image_rejection_db(positive, negative) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(46.0, abs=0.1)


def test_image_rejection_of_a_quadrature_error_of_either_sign():
    in_phase = cosine_phasor(0.2, 30.0)
    for error in (1.0, -1.0):
        positive, negative = complex_baseband(in_phase, -1j * np.exp(1j * math.radians(error)) * in_phase)
        assert model.image_rejection_db(positive, negative) == pytest.approx(
            20 * math.log10(1 / math.tan(math.radians(0.5))), abs=1e-9)


@pytest.mark.parametrize("sidebands", [(0j, 1e-3), (0.1, 0j), (math.nan, 1e-3)])
def test_image_rejection_needs_both_sidebands(sidebands):
    with pytest.raises(MeasurementError):
        model.image_rejection_db(*sidebands)


def test_quadrature_rejects_a_garbled_phasor():
    with pytest.raises(MeasurementError):
        complex_baseband(math.nan, 0.1)
    with pytest.raises((MeasurementError, TypeError, ValueError)):
        complex_baseband("garbled", 0.1)


def test_beam_ideal_is_the_beam_benchs_own():
    step = 5e-9
    lags = 4 * step * np.arange(8)
    expected = model.ideal_baseband([25e-3] * 8, -360 * 5.5e6 * lags, lags)
    assert model.beam_ideal() == pytest.approx(expected, abs=1e-15)
    # the sequences follow the echo's lag, so the channels fall apart only by the 500 kHz baseband's turn
    turn = 2 * math.pi * 500e3 * lags
    array = abs(np.sum(np.exp(1j * turn))) / 8
    assert abs(model.beam_ideal()) == pytest.approx(8 * 25e-3 * abs(post.butterworth(500e3)) * array, rel=1e-9)
    assert abs(model.beam_ideal(0)) < 0.2 * abs(model.beam_ideal())


TIME = np.linspace(0, 6e-6, 12001)


def write_iq(path, in_phase, quadrature, time=TIME):
    def wave(phasor):
        return abs(phasor) * np.cos(2 * np.pi * 500e3 * time + np.angle(phasor))
    i, q = wave(in_phase), wave(quadrature)
    lines = ["time v(outp) v(outn) v(outqp) v(outqn)"]
    lines += [f"{t:.12e} {0.6 + a / 2:.12e} {0.6 - a / 2:.12e} {0.6 + b / 2:.12e} {0.6 - b / 2:.12e}"
              for t, a, b in zip(time, i, q)]
    path.write_text("\n".join(lines) + "\n")


def test_iq_figures_of_a_known_pair(tmp_path):
    ideal = model.beam_ideal()
    in_phase = 1.02 * ideal * np.exp(1j * math.radians(5.0))
    write_iq(tmp_path / "beam_iq.txt", in_phase, -1j * 0.99 * in_phase)
    figures = model.iq_figures(tmp_path / "beam_iq.txt", 2e-6, 6e-6, ideal, abs(in_phase) / 1.01)
    assert figures["error_db"] == pytest.approx(20 * math.log10(1.02 * 1.99 / 2), abs=1e-4)
    assert figures["phase_error_deg"] == pytest.approx(5.0, abs=1e-3)
    assert figures["image_rejection_db"] == pytest.approx(20 * math.log10(1.99 / 0.01), abs=0.01)
    assert figures["branch_db"] == pytest.approx(20 * math.log10(1.01), abs=1e-4)
    assert figures["mv"] == pytest.approx(abs(in_phase) * 1.99 / 2 * 1e3, rel=1e-4)


def test_iq_figures_swap_sidebands_when_q_leads(tmp_path):
    ideal = model.beam_ideal()
    write_iq(tmp_path / "beam_iq.txt", ideal, 1j * 0.99 * ideal)
    figures = model.iq_figures(tmp_path / "beam_iq.txt", 2e-6, 6e-6, ideal, abs(ideal))
    assert figures["image_rejection_db"] == pytest.approx(-20 * math.log10(1.99 / 0.01), abs=0.01)
    assert figures["error_db"] < -40


def test_iq_record_fails_on_a_missing_branch_or_file(tmp_path):
    write_iq(tmp_path / "beam_iq.txt", 0.1, -0.1j)
    text = (tmp_path / "beam_iq.txt").read_text().splitlines()
    (tmp_path / "single.txt").write_text("\n".join(" ".join(line.split()[:3]) for line in text) + "\n")
    with pytest.raises(MeasurementError, match="v\\(outqp\\)"):
        model.iq_record(tmp_path / "single.txt", 2e-6, 6e-6)
    with pytest.raises(MeasurementError, match="no such file"):
        model.iq_record(tmp_path / "missing.txt", 2e-6, 6e-6)
    with pytest.raises(MeasurementError):
        model.iq_record(tmp_path / "beam_iq.txt", 2e-6, 8e-6)


PAIR_CARD = (".model skamix_fit skamix_va G1=1.5 fn1=1e6 Q1=0.7 en1=100n ef1=300n a31=0"
             " G0=1.6 fn0=250k Q0=0.6 en0=200n ef0=500n a30=0")


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    path = tmp_path_factory.mktemp("va") / "skamix.osdi"
    subprocess.run(["openvaf", str(model.ROOT / "model/skamix.va"), "-o", str(path)], check=True, capture_output=True)
    return path


def test_each_branch_of_the_pair_has_the_single_models_gain_on_a_500_ohm_source(osdi, tmp_path):
    sources = "\n".join(f"vp{k} sp{k} 0 dc 0.3 ac 0.5\nvn{k} sn{k} 0 dc 0.3 ac -0.5\n"
                        f"rp{k} sp{k} inp{k} 500\nrn{k} sn{k} inn{k} 500" for k in range(8))
    pins = " ".join([f"inp{k}" for k in range(8)] + [f"inn{k}" for k in range(8)])
    deck = f"""* model pair check
.control
pre_osdi {osdi}
.endc
.include {model.ROOT / 'netlist/skamix_model.spice'}
.include {model.ROOT / 'netlist/skamix_iq_model.spice'}
{PAIR_CARD}
vdd vdd 0 1.2
vmode mode 0 1.2
vcm vcm 0 0.6
vhigh high 0 1.2
vlow low 0 0
iref vdd ibias 20u
{sources}
xpair {pins} {' '.join(['high'] * 8)} {' '.join(['low'] * 8)} mode ibias vcm oip oin oqp oqn vdd vdd 0 skamix_iq_model
xsingle {pins} {' '.join(['high'] * 8)} mode bias2 vcm osp osn vdd 0 skamix_model
rbias2 bias2 0 1k
.control
ac lin 1 1k 1k
let branchi = real(v(oip)-v(oin))
let branchq = real(v(oqp)-v(oqn))
let single = real(v(osp)-v(osn))
let pin = mag(v(inp0)-v(inn0))
print branchi branchq single pin
.endc
.end
"""
    (tmp_path / "pair.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = re.findall(r"^(?:\w+\.)?(\w+)\s*=\s*(\S+)", result.stdout, flags=re.MULTILINE)
    values = {name: float(value) for name, value in printed}
    assert values["pin"] == pytest.approx(1.0, rel=1e-6)
    assert values["single"] == pytest.approx(8 * 1.5, rel=1e-3)
    assert values["branchi"] == pytest.approx(values["single"], rel=1e-6)
    assert values["branchq"] == pytest.approx(-values["single"], rel=1e-6)


# filter fit alone

def write_response(folder, level, gain, natural, quality):
    frequency, transfer = response(gain, natural, quality)
    lines = ["frequency h h"] + [f"{f:.9e} {h.real:.9e} {h.imag:.9e}" for f, h in zip(frequency, transfer)]
    (folder / f"response_{level}.txt").write_text("\n".join(lines) + "\n")


def test_filter_fits_each_mode_from_the_response_run_alone(tmp_path, monkeypatch):
    bench = model.Bench(tmp_path, None, None)
    runs = []
    monkeypatch.setattr(bench, "simulate", lambda started: runs.extend(name for name, _, _ in started))
    monkeypatch.setattr(bench, "deck", lambda name, **_: name)
    (tmp_path / "response").mkdir()
    write_response(tmp_path / "response", 1, 8 * 1.57, 1.1e6, 0.66)
    write_response(tmp_path / "response", 0, 8 * 1.50, 0.3e6, 0.72)
    figures = bench.filter()
    assert runs == ["response"]
    assert figures["q_1m"] == pytest.approx(0.66, rel=1e-3)
    assert figures["q_250k"] == pytest.approx(0.72, rel=1e-3)
    assert figures["g_1m"] == pytest.approx(1.57, rel=1e-4)
    assert figures["g_250k"] == pytest.approx(1.50, rel=1e-4)
    assert figures["f3_1m_khz"] == pytest.approx(model.biquad_cutoff(1.1e6, 0.66) / 1e3, rel=1e-3)


def test_filter_fails_without_the_slow_mode_response(tmp_path, monkeypatch):
    bench = model.Bench(tmp_path, None, None)
    monkeypatch.setattr(bench, "simulate", lambda started: None)
    monkeypatch.setattr(bench, "deck", lambda name, **_: name)
    (tmp_path / "response").mkdir()
    write_response(tmp_path / "response", 1, 8 * 1.57, 1.1e6, 0.66)
    with pytest.raises(MeasurementError, match="response_0.txt"):
        bench.filter()


def test_main_refuses_an_unknown_part(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    assert model.main(["model", "noise"]) == 2
    assert model.main(["model", "filter", "extra"]) == 2
