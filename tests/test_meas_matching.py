import math

import numpy as np
import pytest

from skamix_meas import MeasurementError, post
from skamix_meas.matching import spread


def phasors(gains, phases_deg):
    return np.asarray(gains) * np.exp(1j * np.radians(phases_deg))


# spread

def test_spread_of_known_channels():
    gain, phase = spread(phasors([1.50, 1.60, 1.55], [-40.0, -43.0, -38.0]))
    assert gain == pytest.approx(20 * math.log10(1.60 / 1.50), abs=1e-12)
    assert phase == pytest.approx(5.0, abs=1e-9)


def test_spread_is_positive_in_both_orders():
    gains, phases = [1.2, 1.5], [10.0, 14.0]
    forward = spread(phasors(gains, phases))
    backward = spread(phasors(gains[::-1], phases[::-1]))
    assert forward == pytest.approx(backward, abs=1e-12)
    assert forward[0] == pytest.approx(20 * math.log10(1.5 / 1.2), abs=1e-12)
    assert forward[1] == pytest.approx(4.0, abs=1e-9)


def test_spread_ignores_common_gain_and_sign():
    base = phasors([1.50, 1.53], [-40.0, -41.0])
    assert spread(-3 * base) == pytest.approx(spread(base), abs=1e-9)


def test_phase_spread_across_the_wrap():
    _, phase = spread(phasors([1.0, 1.0, 1.0], [179.0, -179.0, 178.5]))
    assert phase == pytest.approx(2.5, abs=1e-9)


def test_matched_channels_have_no_spread():
    assert spread(phasors([1.5] * 8, [-40.0] * 8)) == pytest.approx((0.0, 0.0), abs=1e-12)


@pytest.mark.parametrize("transfers", [
    [1.5 + 0j], [], [1.5 + 0j, math.nan], [1.5 + 0j, 0j], [1.0 + 0j, -1.0 + 0j], "garbled", [[1.0, 2.0]],
])
def test_spread_rejects_bad_input(transfers):
    with pytest.raises(MeasurementError):
        spread(transfers)


# bench files

def write_channel(path, transfer, frequency=500e3):
    path.write_text(f" frequency h h\n {frequency:.10e} {transfer.real:.10e} {transfer.imag:.10e}\n")


def write_channels(folder, transfers):
    for channel, transfer in enumerate(transfers):
        write_channel(folder / f"matching_{channel}.txt", transfer)


GAINS = [1.51, 1.52, 1.50, 1.53, 1.51, 1.52, 1.51, 1.51]
PHASES = [-39.9, -39.8, -40.0, -39.9, -39.9, -40.3, -39.9, -39.9]


def test_matching_reads_eight_channels(tmp_path):
    write_channels(tmp_path, phasors(GAINS, PHASES))
    figures = post.matching(tmp_path)
    assert figures["gain_spread_db"] == pytest.approx(20 * math.log10(1.53 / 1.50), abs=1e-9)
    assert figures["phase_spread_deg"] == pytest.approx(0.5, abs=1e-6)


def test_matching_needs_every_channel(tmp_path):
    write_channels(tmp_path, phasors(GAINS[:7], PHASES[:7]))
    with pytest.raises(MeasurementError):
        post.matching(tmp_path)


@pytest.mark.parametrize("text", [
    " frequency h\n 5.0e+05 1.16\n",
    " frequency h h\n 4.0e+05 1.16 -0.97\n",
    " frequency g g\n 5.0e+05 1.16 -0.97\n",
    " frequency h h\n 5.0e+05 1.16 nan\n",
    " frequency h h\n 5.0e+05 1.16\n",
    "",
])
def test_matching_rejects_a_garbled_channel(tmp_path, text):
    write_channels(tmp_path, phasors(GAINS, PHASES))
    (tmp_path / "matching_4.txt").write_text(text)
    with pytest.raises(MeasurementError):
        post.matching(tmp_path)


def test_main_prints_both_spreads(tmp_path, monkeypatch, capsys):
    write_channels(tmp_path, phasors(GAINS, PHASES))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "matching"]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["gain_spread_db", "phase_spread_deg"]
