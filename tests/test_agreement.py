import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from agreement import (  # noqa: E402
    AgreementError, code_difference, control_for, edge_code, event_codes, first_rise, load_columns)

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 4e-9
VDD = 1.8
RELEASE = 100e-9


def comparator(time, rise_at, high_from_start=False):
    """A comparator output that rises through VDD/2 at rise_at with a 200 ps edge (never if None)."""
    if high_from_start:
        return np.full(len(time), VDD)
    if rise_at is None:
        return np.zeros(len(time))
    return np.clip((time - rise_at) / 200e-12 + 0.5, 0, 1) * VDD


# EDGE TO CODE
@pytest.mark.parametrize("edge, code", [(RELEASE + 10.5 * PERIOD, 10), (RELEASE + 0.2 * PERIOD, 0),
                                        (RELEASE + 227.9 * PERIOD, 227), (RELEASE + 254.99 * PERIOD, 254),
                                        (RELEASE + 255.5 * PERIOD, 255), (RELEASE + 300 * PERIOD, 255)])
def test_edge_code_counts_clock_edges_after_the_release(edge, code):
    assert edge_code(edge, RELEASE) == code


def test_a_comparator_high_at_release_reads_zero():
    assert edge_code(None, RELEASE, high_at_release=True) == 0
    assert edge_code(RELEASE + 50 * PERIOD, RELEASE, high_at_release=True) == 0


def test_a_comparator_that_never_fires_reads_full():
    assert edge_code(None, RELEASE) == 255


def test_an_edge_before_the_release_fails():
    with pytest.raises(AgreementError):
        edge_code(RELEASE - 1e-9, RELEASE)


# RISING EDGES
def test_first_rise_interpolates_the_crossing():
    time = np.linspace(0, 200e-9, 2001)
    wave = comparator(time, 123.45e-9)
    assert first_rise(time, wave, VDD / 2, RELEASE) == pytest.approx(123.45e-9, abs=1e-12)


def test_first_rise_ignores_edges_before_the_start_and_falls():
    time = np.linspace(0, 200e-9, 2001)
    wave = comparator(time, 50e-9) - comparator(time, 80e-9) + comparator(time, 150e-9)
    assert first_rise(time, wave, VDD / 2, RELEASE) == pytest.approx(150e-9, abs=1e-12)
    assert first_rise(time, wave, VDD / 2, 0) == pytest.approx(50e-9, abs=1e-12)
    assert first_rise(time, comparator(time, None, high_from_start=True), VDD / 2, 0) is None


# ONE EVENT
def test_event_codes_with_prefired_late_and_silent_cells():
    time = np.linspace(0, RELEASE + 300 * PERIOD, 60001)
    rises = [None] * 16
    rises[0] = "high"                                 # below VRAMP0: high before the release
    rises[1] = None                                   # never fires
    rises[2] = RELEASE + 14.3 * PERIOD
    rises[3] = RELEASE + 241.7 * PERIOD
    rises[4] = RELEASE + 270 * PERIOD                 # after the count is full
    for cell in range(5, 16):
        rises[cell] = RELEASE + (20 + 10 * cell + 0.5) * PERIOD
    waves = [comparator(time, None, high_from_start=True) if rise == "high" else comparator(time, rise)
             for rise in rises]
    codes = event_codes(time, waves, RELEASE, VDD / 2)
    assert codes[:5] == [0, 255, 14, 241, 255]
    assert codes[5:] == [20 + 10 * cell for cell in range(5, 16)]


# WORST DIFFERENCE
def test_code_difference_is_the_largest_magnitude_in_either_order():
    transistor = [[10, 20, 30], [40, 50, 60]]
    model_low = [[10, 17, 30], [41, 50, 60]]
    model_high = [[10, 20, 33], [40, 49, 60]]
    assert code_difference(model_low, transistor) == 3
    assert code_difference(transistor, model_low) == 3
    assert code_difference(model_high, transistor) == 3
    assert code_difference([[0, 0, 0]], [[0, 5, 0]]) == 5


def test_code_difference_needs_the_same_events():
    with pytest.raises(AgreementError):
        code_difference([[1, 2, 3]], [[1, 2, 3], [4, 5, 6]])


# CONTROL
def test_control_for_reads_between_grid_points():
    controls = [0.9, 1.0, 1.1, 1.2]
    steps = [1 / (1e9 * (control - 0.5)) for control in controls]   # rate linear in the control
    assert control_for(controls, steps, target=1 / (1e9 * 0.55)) == pytest.approx(1.05, abs=1e-9)
    with pytest.raises(AgreementError):
        control_for(controls, steps, target=100e-12)


# DATA FILE
def test_transistor_data_missing_or_garbled_fails(tmp_path):
    with pytest.raises(AgreementError):
        load_columns(tmp_path / "none.txt", ["vin"])
    with pytest.raises(AgreementError):
        load_columns(CASES / "agreement_columns_garbled.txt", ["vin", "comp0"])
