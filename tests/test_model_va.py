import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CARD = (".model skamix_fit skamix_va G1=1.5 fn1=1e6 Q1=0.7 en1=100n ef1=300n a31=0.5"
        " G0=1.6 fn0=250k Q0=0.6 en0=200n ef0=500n a30=-0.5")


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    path = tmp_path_factory.mktemp("va") / "skamix.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/skamix.va"), "-o", str(path)], check=True, capture_output=True)
    return path


def simulate(osdi, folder, mode, seq, control, dc=0.0):
    channels = " ".join(["inp"] + ["z"] * 7 + ["inn"] + ["z"] * 7 + ["seq"] * 8)
    deck = f"""* skamix_va check
.control
pre_osdi {osdi}
.endc
{CARD}
vdd vdd 0 1.2
vmode mode 0 {mode}
vseq seq 0 {seq}
vcm vcm 0 0.6
vz z 0 0.3
vp inp 0 dc {0.3 + dc / 2} ac 0.5
vn inn 0 dc {0.3 - dc / 2} ac -0.5
nva {channels} mode vcm outp outn vdd 0 skamix_fit
.control
{control}
.endc
.end
"""
    (folder / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, flags=re.MULTILINE))
    return {name: float(value) for name, value in values.items()}


AC = """ac lin 1 1k 1k
let low = mag(v(outp)-v(outn))
let sign = real(v(outp)-v(outn))
print low sign
ac lin 1 {fn} {fn}
let peak = mag(v(outp)-v(outn))
let turn = phase(v(outp)-v(outn)) * 180 / pi
print peak turn"""


def test_gain_natural_frequency_and_q_of_the_fast_mode(osdi, tmp_path):
    values = simulate(osdi, tmp_path, 1.2, 1.2, AC.format(fn="1meg"))
    assert values["low"] == pytest.approx(1.5, rel=1e-3)
    assert values["sign"] > 0
    assert values["peak"] == pytest.approx(1.5 * 0.7, rel=1e-3)
    assert values["turn"] == pytest.approx(-90, abs=0.1)


def test_the_slow_mode_takes_its_own_parameters(osdi, tmp_path):
    values = simulate(osdi, tmp_path, 0, 1.2, AC.format(fn="250k"))
    assert values["low"] == pytest.approx(1.6, rel=1e-3)
    assert values["peak"] == pytest.approx(1.6 * 0.6, rel=1e-3)


def test_a_low_sequence_inverts_the_channel(osdi, tmp_path):
    values = simulate(osdi, tmp_path, 1.2, 0, AC.format(fn="1meg"))
    assert values["low"] == pytest.approx(1.5, rel=1e-3)
    assert values["sign"] < 0


NOISE = """noise v(outp,outn) vp dec 1 100 10k
setplot noise1
let low = onoise_spectrum[0]
let mid = onoise_spectrum[1]
let high = onoise_spectrum[2]
print low mid high"""


def test_output_noise_is_white_plus_flicker_in_the_fast_mode(osdi, tmp_path):
    values = simulate(osdi, tmp_path, 1.2, 1.2, NOISE)
    assert values["mid"] == pytest.approx(math.sqrt(100e-9 ** 2 + 300e-9 ** 2), rel=1e-3)
    assert values["high"] == pytest.approx(math.sqrt(100e-9 ** 2 + 300e-9 ** 2 / 10), rel=1e-3)


def test_the_slow_mode_takes_its_own_noise(osdi, tmp_path):
    values = simulate(osdi, tmp_path, 0, 1.2, NOISE)
    assert values["low"] == pytest.approx(math.sqrt(200e-9 ** 2 + 500e-9 ** 2 * 10), rel=1e-3)
    assert values["mid"] == pytest.approx(math.sqrt(200e-9 ** 2 + 500e-9 ** 2), rel=1e-3)


def test_third_order_compression_at_a_large_input(osdi, tmp_path):
    values = simulate(osdi, tmp_path, 1.2, 1.2, "op\nlet out = v(outp)-v(outn)\nlet mid = (v(outp)+v(outn))/2\nprint out mid",
                      dc=0.2)
    y = 1.5 * 0.2
    assert values["out"] == pytest.approx(y - 0.5 * y ** 3, rel=1e-4)
    assert values["mid"] == pytest.approx(0.6, abs=1e-9)


def test_a_negative_cubic_expands(osdi, tmp_path):
    values = simulate(osdi, tmp_path, 0, 1.2, "op\nlet out = v(outp)-v(outn)\nprint out", dc=0.2)
    y = 1.6 * 0.2
    assert values["out"] == pytest.approx(y + 0.5 * y ** 3, rel=1e-4)
