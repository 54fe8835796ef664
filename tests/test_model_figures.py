import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from model import (  # noqa: E402
    CELLS, IDEAL_SPAN, ModelError, channel_figures, code_span, compile_model, full_scale_error_pct, inl_lsb,
    inl_profile, read_codes, run_model, transition_levels, worst)

CASES = Path(__file__).resolve().parent / "cases"
LEVELS = np.linspace(0.1, 0.6, 20001)      # 25 uV apart, a hundredth of an LSB
IDEAL_WIDTH = 0.5 / IDEAL_SPAN             # 2.2 mV


def staircase(levels, transitions):
    """Codes of a converter whose code k starts at transitions[k - 1]."""
    return np.searchsorted(np.asarray(transitions), levels, side="right")


def linear_transitions(width, start=0.07):
    return start + width * np.arange(1, 256)


def bowed_transitions(width, height_lsb, first=20, last=240, start=0.07):
    """Transitions that leave the ends in place and bow by height_lsb at the middle code."""
    codes = np.arange(1, 256)
    bow = 4 * height_lsb * (codes - first) * (last - codes) / (last - first) ** 2
    bow[(codes < first) | (codes > last)] = 0
    return start + width * (codes + bow)


# TRANSITIONS
def test_transitions_of_an_ideal_staircase():
    codes = staircase(LEVELS, linear_transitions(IDEAL_WIDTH))
    steps, transitions = transition_levels(LEVELS, codes)
    assert steps[0] == codes[0] + 1 and steps[-1] == codes[-1]
    assert np.allclose(transitions, 0.07 + IDEAL_WIDTH * steps, atol=15e-6)


def test_transitions_need_a_rising_sweep():
    codes = staircase(LEVELS, linear_transitions(IDEAL_WIDTH))
    with pytest.raises(ModelError):
        transition_levels(LEVELS[::-1], codes[::-1])


def test_a_sweep_without_two_transitions_fails():
    with pytest.raises(ModelError):
        transition_levels(LEVELS, np.full(len(LEVELS), 40))


# FULL SCALE
def test_span_of_the_ideal_converter_is_227_codes():
    codes = staircase(LEVELS, linear_transitions(IDEAL_WIDTH))
    assert code_span(LEVELS, codes) == pytest.approx(227.27, abs=0.05)
    assert full_scale_error_pct(LEVELS, codes) == pytest.approx(0, abs=0.03)


@pytest.mark.parametrize("width_ratio, expected_pct", [(1.02, -1.961), (0.97, 3.093), (2.0, -50.0), (0.5, 100.0)])
def test_full_scale_error_has_the_sign_of_the_span(width_ratio, expected_pct):
    codes = staircase(LEVELS, linear_transitions(IDEAL_WIDTH * width_ratio))
    assert full_scale_error_pct(LEVELS, codes) == pytest.approx(expected_pct, abs=0.03)


def test_an_offset_leaves_the_full_scale_alone():
    codes = staircase(LEVELS, linear_transitions(IDEAL_WIDTH * 1.02, start=0.03))
    assert full_scale_error_pct(LEVELS, codes) == pytest.approx(-1.961, abs=0.03)


# INL
def test_inl_of_a_straight_staircase_is_zero():
    codes = staircase(LEVELS, linear_transitions(IDEAL_WIDTH * 1.01))
    assert inl_lsb(LEVELS, codes) < 0.02


@pytest.mark.parametrize("height", [0.6, -0.6, 1.5])
def test_inl_finds_a_bow_with_its_sign(height):
    codes = staircase(LEVELS, bowed_transitions(IDEAL_WIDTH, height))
    steps, profile = inl_profile(LEVELS, codes)
    middle = profile[steps == 130][0]
    assert middle == pytest.approx(height, abs=0.03)
    assert inl_lsb(LEVELS, codes) == pytest.approx(abs(height), abs=0.03)


def test_inl_counts_in_the_cell_own_lsb():
    # the same bow in volts is twice as many LSB on a staircase twice as fine
    bow_volts = 0.4 * IDEAL_WIDTH
    coarse = staircase(LEVELS, bowed_transitions(IDEAL_WIDTH, 0.4))
    fine = staircase(LEVELS, bowed_transitions(IDEAL_WIDTH / 2, bow_volts / (IDEAL_WIDTH / 2), first=30, last=250))
    assert inl_lsb(LEVELS, coarse) == pytest.approx(0.4, abs=0.03)
    assert inl_lsb(LEVELS, fine) == pytest.approx(0.8, abs=0.03)


def test_a_missing_code_shows_as_inl():
    transitions = linear_transitions(IDEAL_WIDTH)
    transitions[119] = transitions[120]          # code 120 never appears
    codes = staircase(LEVELS, transitions)
    assert inl_lsb(LEVELS, codes) == pytest.approx(1.0, abs=0.05)


# WORST CELL
def test_worst_takes_the_largest_magnitude_in_either_order():
    assert worst([0.5, -2.0, 1.0]) == (-2.0, 1)
    assert worst([-2.0, 0.5, 1.0]) == (-2.0, 0)
    assert worst([1.0, 2.5]) == (2.5, 1)
    assert worst([2.5, 1.0]) == (2.5, 0)


@pytest.mark.parametrize("bad_cell", [3, 12])
def test_channel_figures_pick_the_worst_cell(bad_cell):
    good = staircase(LEVELS, linear_transitions(IDEAL_WIDTH * 1.01))
    wide = staircase(LEVELS, linear_transitions(IDEAL_WIDTH * 0.96))
    bowed = staircase(LEVELS, bowed_transitions(IDEAL_WIDTH, 0.8))
    codes = np.stack([good] * CELLS, axis=1)
    codes[:, bad_cell] = wide
    codes[:, 15 - bad_cell] = bowed
    figures = channel_figures(LEVELS, codes)
    assert figures["full_scale_cell"] == bad_cell
    assert figures["full_scale_error_pct"] == pytest.approx(4.167, abs=0.03)
    assert figures["inl_cell"] == 15 - bad_cell
    assert figures["inl_lsb"] == pytest.approx(0.8, abs=0.03)


def test_channel_figures_need_every_event():
    codes = np.stack([staircase(LEVELS, linear_transitions(IDEAL_WIDTH))] * CELLS, axis=1)
    with pytest.raises(ModelError):
        channel_figures(LEVELS, codes[:-1])


# CODES FILE
def test_codes_file_in_binary_and_in_decimal():
    codes = read_codes(CASES / "model_codes_good.txt", events=2)
    assert (codes.trim, codes.cal_done, codes.cal_fail) == (13, 1, 0)
    assert list(codes.codes[0]) == [0, 1, 2, 3, 127, 128, 200, 254, 255, 14, 15, 16, 100, 101, 102, 241]
    assert list(codes.codes[1]) == list(range(16))


@pytest.mark.parametrize("name", ["model_codes_short_line.txt", "model_codes_no_trim.txt",
                                  "model_codes_not_a_code.txt", "model_codes_empty.txt"])
def test_garbled_codes_file_fails(name):
    with pytest.raises(ModelError):
        read_codes(CASES / name)


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(ModelError):
        read_codes(tmp_path / "none.codes")


def test_codes_file_with_missing_events_fails():
    with pytest.raises(ModelError):
        read_codes(CASES / "model_codes_good.txt", events=3)


# POLE OF EACH CELL
# A 250 MHz sine, with cell 15 on its rising edge, on parameters characterised at tt.
SINE = ["sine 2.5e+08 0.219941 0.349907 0.157188"]


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"))


def sine_codes(vvp, lines, name):
    parameters = vvp.parent / f"{name}.txt"
    parameters.write_text("".join(line + "\n" for line in lines))
    return run_model(vvp, parameters, SINE, name).codes[0]


def test_a_cell_own_pole_moves_that_cell_alone(compiled):
    lines = (CASES / "model_parameters_tt.txt").read_text().splitlines()
    common = sine_codes(compiled, lines, "common_pole")
    own = sine_codes(compiled, lines + ["sampler_pole_hz_15 0.6e9"], "own_pole")
    assert list(own[:15]) == list(common[:15])
    assert own[15] < common[15] - 5          # three times the lag on a rising edge reads low


def test_a_pole_for_no_cell_or_no_pole_at_all_fails(compiled):
    lines = (CASES / "model_parameters_tt.txt").read_text().splitlines()
    with pytest.raises(ModelError):
        sine_codes(compiled, lines + ["sampler_pole_hz_16 1e9"], "pole_16")
    with pytest.raises(ModelError):
        sine_codes(compiled, [line for line in lines if not line.startswith("sampler_pole_hz")], "no_pole")


# APERTURE AND FEEDTHROUGH
# Cell 15 holds on the sine's rising edge, where the pin climbs 0.22 V x 2 pi x 250 MHz = 0.35 mV/ps, so 100 ps
# of aperture moves its level by 35 mV, 16 codes of 2.2 mV.
def test_an_early_aperture_reads_a_rising_edge_low(compiled):
    lines = (CASES / "model_parameters_tt.txt").read_text().splitlines()
    at_tap = sine_codes(compiled, lines, "aperture_none")
    early = sine_codes(compiled, lines + ["sampler_aperture_s -100e-12"], "aperture_early")
    late = sine_codes(compiled, lines + ["sampler_aperture_s 100e-12"], "aperture_late")
    assert 12 <= at_tap[15] - early[15] <= 20
    assert 12 <= late[15] - at_tap[15] <= 20


def level_codes(vvp, lines, name, stimulus):
    parameters = vvp.parent / f"{name}.txt"
    parameters.write_text("".join(line + "\n" for line in lines))
    return run_model(vvp, parameters, stimulus, name).codes[0]


# Cells 0 to 14 hold 0.3 V, and the pin then steps to 0.6 V for cell 15: a feedthrough of 2 % lifts each held
# level by 6 mV, nearly 3 codes.
LEVELS_EVENT = ["levels " + " ".join(["0.3"] * 15 + ["0.6"])]


def test_a_feedthrough_lifts_the_cells_that_held_before_the_step(compiled):
    lines = (CASES / "model_parameters_tt.txt").read_text().splitlines()
    plain = level_codes(compiled, lines, "feed_none", LEVELS_EVENT)
    fed = level_codes(compiled, lines + [f"sampler_feedthrough_{k} 0.02" for k in range(16)], "feed_all",
                      LEVELS_EVENT)
    assert all(2 <= shift <= 4 for shift in fed[:15] - plain[:15])
    assert fed[15] == plain[15]
    own = level_codes(compiled, lines + ["sampler_feedthrough_3 -0.02"], "feed_own", LEVELS_EVENT)
    assert -4 <= own[3] - plain[3] <= -2
    assert list(np.delete(own, 3)) == list(np.delete(plain, 3))


def test_a_sine_that_ends_on_a_level_moves_each_cell_by_its_distance(compiled):
    # The pin goes to 0 V 20 ns after TRIGGER: a cell that held v falls by 0.02 v, 5 mV or 2 codes at 0.57 V.
    lines = (CASES / "model_parameters_tt.txt").read_text().splitlines() + \
        [f"sampler_feedthrough_{k} 0.02" for k in range(16)]
    parameters = compiled.parent / "sine_end.txt"
    parameters.write_text("".join(line + "\n" for line in lines))
    going_on = run_model(compiled, parameters, SINE, "sine_on").codes[0]
    ending = run_model(compiled, parameters, [SINE[0] + " 20e-9 0.0"], "sine_end").codes[0]
    shift = ending - going_on
    assert np.all(shift <= 0)
    assert shift[np.argmax(going_on)] <= -2
    assert shift[np.argmin(going_on)] >= -1


@pytest.mark.parametrize("line", [SINE[0] + " 20e-9", SINE[0] + " -5e-9 0.0", SINE[0] + " 20e-9 0.0 1"])
def test_a_garbled_sine_end_fails(compiled, line):
    parameters = compiled.parent / "sine_garbled.txt"
    parameters.write_text((CASES / "model_parameters_tt.txt").read_text())
    with pytest.raises(ModelError):
        run_model(compiled, parameters, [line], "sine_garbled")


def test_a_feedthrough_for_no_cell_fails(compiled):
    lines = (CASES / "model_parameters_tt.txt").read_text().splitlines()
    with pytest.raises(ModelError):
        level_codes(compiled, lines + ["sampler_feedthrough_16 0.01"], "feed_16", LEVELS_EVENT)


# CALIBRATION PATH
# The search puts the calibration path's span on SPAN, so a calibration path that holds its span 5 % short trims
# the ramp about 5 % shallower (two steps of 2.3 % at trim 14), and the line's span over 0.1 to 0.6 V, about 227
# codes, grows by about 11 codes.
def calibration_scaled(lines, factor):
    values = {line.split()[0]: float(line.split()[1]) for line in lines if line.strip() and not line.startswith("#")}
    scaled = []
    for line in lines:
        name = line.split()[0] if line.strip() else ""
        if name.startswith("calibration_gain_"):
            scaled.append(f"{name} {values[name] * factor:.9g}")
        elif name.startswith("calibration_pedestal_v_"):
            cell = name.rsplit("_", 1)[1]
            # the held VCAL stays where it was
            gain = values[f"calibration_gain_{cell}"]
            scaled.append(f"{name} {values[name] + gain * (1 - factor) * values['vcal_v']:.9g}")
        else:
            scaled.append(line)
    return scaled


def test_a_short_calibration_span_trims_a_shallower_ramp_and_widens_the_line(compiled):
    lines = (CASES / "model_parameters_tt.txt").read_text().splitlines()
    stimulus = ["dc 0.1", "dc 0.6"]
    runs = {}
    for name, factor in (("as_line", 1.0), ("short", 0.95)):
        parameters = compiled.parent / f"calibration_{name}.txt"
        parameters.write_text("".join(line + "\n" for line in calibration_scaled(lines, factor)))
        runs[name] = run_model(compiled, parameters, stimulus, f"calibration_{name}")
    assert 1 <= runs["as_line"].trim - runs["short"].trim <= 3
    widening = np.mean(runs["short"].codes[1] - runs["short"].codes[0]) - \
        np.mean(runs["as_line"].codes[1] - runs["as_line"].codes[0])
    assert 6 <= widening <= 16


def test_a_cell_without_its_calibration_gain_fails(compiled):
    lines = [line for line in (CASES / "model_parameters_tt.txt").read_text().splitlines()
             if not line.startswith("calibration_gain_7 ")]
    with pytest.raises(ModelError):
        sine_codes(compiled, lines, "no_calibration_gain")
