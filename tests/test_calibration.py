import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from calibration import (CELLS, SPAN_VOLTS, CalibrationError, fractional_codes, full_scale_error,  # noqa: E402
                         full_scale_figures, reading_zero, schedule)

PERIOD = 4e-9
VDD = 1.8
RELEASE = 100e-9
FINISH = RELEASE + 250 * PERIOD


def comparator(time, rise_at, high_from_start=False):
    if high_from_start:
        return np.full(len(time), VDD)
    return np.clip((time - rise_at) / 200e-12 + 0.5, 0, 1) * VDD


TIME = np.linspace(0, 1.2e-6, 120001)


# CODES
def test_a_code_is_the_rise_after_the_release_in_periods():
    waves = [comparator(TIME, RELEASE + 10.5 * PERIOD), comparator(TIME, RELEASE + 187.25 * PERIOD)]
    codes = fractional_codes(TIME, waves, RELEASE, FINISH, VDD / 2)
    assert codes == pytest.approx([10.5, 187.25], abs=0.01)


def test_a_comparator_high_at_release_reads_zero():
    codes = fractional_codes(TIME, [comparator(TIME, 0, high_from_start=True)], RELEASE, FINISH, VDD / 2)
    assert list(codes) == [0.0]


@pytest.mark.parametrize("rise_at", [FINISH + 10e-9, 2e-6])
def test_a_comparator_that_fires_after_the_finish_or_never_fails(rise_at):
    with pytest.raises(CalibrationError):
        fractional_codes(TIME, [comparator(TIME, rise_at)], RELEASE, FINISH, VDD / 2)


def test_an_edge_before_the_first_step_reads_zero():
    assert reading_zero([0.0, 0.4, 0.99, 1.0, 23.5]) == 3
    assert reading_zero([23.5, 1.0, 0.99, 0.4, 0.0]) == 3
    assert reading_zero(np.full(CELLS, 1.5)) == 0


# FULL-SCALE ERROR
def test_equal_spans_per_volt_give_no_error():
    # 187.3 codes for VCAL - VCAL/4 and 227 codes for a 0.5 V span at the same slope
    per_volt = 187.3 / SPAN_VOLTS
    assert full_scale_error(0.5 * per_volt, 0.5, 187.3) == pytest.approx(0.0, abs=1e-9)


def test_a_line_span_3_percent_long_reads_plus_3_and_short_reads_minus_3():
    per_volt = 187.3 / SPAN_VOLTS
    assert full_scale_error(1.03 * 0.5 * per_volt, 0.5, 187.3) == pytest.approx(3.0, abs=1e-6)
    assert full_scale_error(0.5 * per_volt, 0.5, 1.03 * 187.3) == pytest.approx(100 / 1.03 - 100, abs=1e-6)
    assert full_scale_error(2 * 0.5 * per_volt, 0.5, 187.3) == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("spans", [(-100.0, 0.5, 187.3), (100.0, -0.5, 187.3), (100.0, 0.5, -187.3),
                                   (100.0, 0.0, 187.3), (100.0, float("nan"), 187.3)])
def test_a_span_that_is_not_positive_fails(spans):
    with pytest.raises(CalibrationError):
        full_scale_error(*spans)


def levels(line_gain=1.0, calibration_gain=1.0):
    """Held levels and codes of the four conversions for paths of the given gains, 2.2 mV a code from 0.085 V."""
    sources = {"full": 0.55, "quarter": 0.1375, "low": 0.1, "high": 0.6}
    held = {name: np.full(CELLS, (calibration_gain if name in ("full", "quarter") else line_gain) * level)
            for name, level in sources.items()}
    codes = {name: (value - 0.085) / 2.2e-3 for name, value in held.items()}
    return codes, held


def test_the_codes_give_the_figure_when_every_cell_fires_after_the_first_step():
    codes, held = levels(line_gain=0.97)
    figure, code_error, held_error = full_scale_figures(codes, held, 0.5)
    assert figure == code_error == pytest.approx(-3.0, abs=1e-6)
    assert held_error == pytest.approx(-3.0, abs=1e-6)


def test_the_held_levels_give_the_figure_where_a_cell_reads_zero():
    codes, held = levels(calibration_gain=1.03)
    codes["quarter"][15] = 0.4
    figure, code_error, held_error = full_scale_figures(codes, held, 0.5)
    assert code_error is None
    assert figure == held_error == pytest.approx(100 / 1.03 - 100, abs=1e-6)


def test_a_missing_or_short_conversion_fails():
    codes, held = levels()
    del codes["low"]
    with pytest.raises(CalibrationError):
        full_scale_figures(codes, held, 0.5)
    codes, held = levels()
    held["full"] = held["full"][:15]
    with pytest.raises(CalibrationError):
        full_scale_figures(codes, held, 0.5)


# SCHEDULE
def test_the_conversions_follow_each_other_on_the_sequencer_timing():
    conversions, line_times = schedule()
    assert [c.name for c in conversions] == ["full", "quarter", "low", "high"]
    for conversion in conversions:
        assert conversion.hold < conversion.release < conversion.finish
    for before, after in zip(conversions, conversions[1:]):
        assert before.finish + 38 * PERIOD <= after.hold
    assert conversions[0].release - conversions[0].hold == pytest.approx(2 * PERIOD)
    for (open_line, arm, trigger), conversion in zip(line_times, conversions[2:]):
        assert open_line < arm < trigger < conversion.hold
