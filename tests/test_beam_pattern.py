import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import beam_pattern  # noqa: E402

from skamix_meas import MeasurementError  # noqa: E402


def test_array_factor_peaks_where_the_sequences_undo_the_echo_lag():
    assert beam_pattern.array_factor_db(4.4) == pytest.approx(0.0, abs=1e-9)
    assert beam_pattern.array_factor_db(4) == pytest.approx(-0.089, abs=0.002)


def test_array_factor_repeats_every_period_and_has_nulls():
    assert beam_pattern.array_factor_db(4 + 40) == pytest.approx(beam_pattern.array_factor_db(4), abs=1e-9)
    # a phase step of 45 degrees a channel sums eight phasors to zero
    assert beam_pattern.array_factor_db(4.4 + 5) < -200


def test_array_factor_is_not_symmetric_about_zero_step():
    assert beam_pattern.array_factor_db(2) != pytest.approx(beam_pattern.array_factor_db(-2), abs=0.1)


def test_pattern_is_against_the_largest_amplitude():
    assert list(beam_pattern.pattern_db([0.1, 0.2, 0.05])) == pytest.approx([-6.0206, 0.0, -12.0412], abs=1e-4)
    assert list(beam_pattern.pattern_db([0.2, 0.1])) == pytest.approx([0.0, -6.0206], abs=1e-4)


@pytest.mark.parametrize("amplitudes", [[], [0.1, 0.0], [0.1, float("nan")], [-0.1, 0.2]])
def test_pattern_rejects_missing_or_garbled_amplitudes(amplitudes):
    with pytest.raises(MeasurementError):
        beam_pattern.pattern_db(amplitudes)


def test_overrides_delay_channel_k_by_k_steps():
    values = beam_pattern.overrides(3, 0)
    assert values["fast"] == 0
    assert values["sd0"] == "0" and values["sd1"] == "1.5e-08" and values["sd7"] == "1.05e-07"


def test_sweep_deck_sets_the_longer_record_and_the_delays(tmp_path):
    text = beam_pattern.sweep_deck((beam_pattern.ROOT / "benches/beam.sp").read_text(), tmp_path / "header.spice",
                                   tmp_path / "card.spice", 2, 1)
    assert "tran 0.2n 16u 0 1n" in text and "tran 0.2n 6u" not in text
    assert ".param sd2=2e-08" in text and ".param fast=1" in text
    assert "dut_model.spice" in text and "skamix_model.spice" in text
