import pickle
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import channel  # noqa: E402
import characterise  # noqa: E402
from agreement import (  # noqa: E402
    AgreementError, code_difference, edge_code, event_codes, first_rise, held_nodes, load_columns)
from characterise import CharacterisationError  # noqa: E402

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


# DATA FILE
def test_transistor_data_missing_or_garbled_fails(tmp_path):
    with pytest.raises(AgreementError):
        load_columns(tmp_path / "none.txt", ["vin"])
    with pytest.raises(AgreementError):
        load_columns(CASES / "agreement_columns_garbled.txt", ["vin", "comp0"])


# SHARED CHARACTERISATION
NETLIST = """.subckt bias vdd vss vctrl
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends
.subckt ramp vdd vss ramp
xm1 ramp b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
.subckt reference vdd vss bus
r1 bus vss 1k
.ends
.subckt sample_cell vdd vss hold
xm1 hold b vss vss sky130_fd_pr__nfet_01v8 w={cell_width} l=0.15
.ends
.subckt array vdd vss vin
xcell0 vdd vss hold0 sample_cell
.ends
.subckt delay_line vdd vss in
xm1 in b vss vss sky130_fd_pr__nfet_01v8 w={line_width} l=0.15
.ends
"""


def signoff_run(tmp_path, monkeypatch, bench, cell_width=3, line_width=1):
    """Environment of one bench at tt inside a run folder, as signoff lays it out."""
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("* tt\n.include models.spice\n")
    (folder / "cells.spice").write_text(NETLIST.format(cell_width=cell_width, line_width=line_width))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return folder


def counting_characterisation(monkeypatch, result=None, error=None):
    calls = []

    def characterise_once():
        calls.append(1)
        if error:
            raise error
        return result

    monkeypatch.setattr(characterise, "characterise", characterise_once)
    return calls


def test_the_second_bench_reads_what_the_first_computed(tmp_path, monkeypatch):
    calls = counting_characterisation(monkeypatch, ({"vcal": 0.55}, {"pin_gain": 0.5}))
    signoff_run(tmp_path, monkeypatch, "model")
    first = characterise.shared_characterisation()
    signoff_run(tmp_path, monkeypatch, "agreement", line_width=2)
    second = characterise.shared_characterisation()
    assert len(calls) == 1
    assert first[:2] == second[:2] == ({"vcal": 0.55}, {"pin_gain": 0.5})
    assert (first[3], second[3]) == (True, False)


def test_a_changed_cell_recomputes_and_a_changed_delay_line_does_not(tmp_path, monkeypatch):
    counting_characterisation(monkeypatch, ({}, {}))
    signoff_run(tmp_path, monkeypatch, "model")
    plain = characterise.shared_folder()
    signoff_run(tmp_path, monkeypatch, "agreement", line_width=5)
    assert characterise.shared_folder() == plain
    signoff_run(tmp_path, monkeypatch, "agreement", cell_width=4)
    assert characterise.shared_folder() != plain
    assert plain.parent == tmp_path.resolve() / "spec" / "characterisation"
    assert plain.name.startswith("tt_")


def test_a_netlist_without_a_characterised_cell_fails(tmp_path, monkeypatch):
    folder = signoff_run(tmp_path, monkeypatch, "model")
    (folder / "cells.spice").write_text(NETLIST.format(cell_width=3, line_width=1).replace("ramp", "slope"))
    with pytest.raises(CharacterisationError):
        characterise.shared_folder()


def test_a_failed_characterisation_fails_both_benches(tmp_path, monkeypatch):
    calls = counting_characterisation(monkeypatch, error=CharacterisationError("ngspice failed on array"))
    signoff_run(tmp_path, monkeypatch, "model")
    with pytest.raises(CharacterisationError, match="array"):
        characterise.shared_characterisation()
    signoff_run(tmp_path, monkeypatch, "agreement")
    with pytest.raises(CharacterisationError, match="failed"):
        characterise.shared_characterisation()
    assert len(calls) == 1


def test_a_holder_that_died_without_a_result_fails_the_waiter(tmp_path, monkeypatch):
    counting_characterisation(monkeypatch, ({}, {}))
    signoff_run(tmp_path, monkeypatch, "agreement")
    folder = characterise.shared_folder()
    folder.mkdir(parents=True)
    ended = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    (folder / "lock").write_text(ended.stdout)
    with pytest.raises(CharacterisationError, match="without a result"):
        characterise.shared_characterisation()


def test_the_waiter_reads_a_result_that_comes_later(tmp_path, monkeypatch):
    calls = counting_characterisation(monkeypatch, ({}, {}))
    monkeypatch.setattr(characterise, "SHARED_POLL_S", 0.05)
    signoff_run(tmp_path, monkeypatch, "agreement")
    folder = characterise.shared_folder()
    folder.mkdir(parents=True)
    (folder / "lock").write_text(f"{__import__('os').getpid()}\n")
    late = threading.Timer(0.3, lambda: (folder / "result.pickle").write_bytes(
        pickle.dumps(({"vcal": 0.5}, {"pin_gain": 0.49}, {"array": 12.0}))))
    late.start()
    parameters, figures, seconds, computed = characterise.shared_characterisation()
    late.join()
    assert (parameters, figures, seconds, computed) == ({"vcal": 0.5}, {"pin_gain": 0.49}, {"array": 12.0}, False)
    assert calls == []


# SHARED CONTROL SEARCH
def counting_search(monkeypatch, control=1.05):
    calls = []

    def search_once(vdd):
        calls.append(vdd)
        return control

    monkeypatch.setattr(channel, "find_control", search_once)
    return calls


def test_the_channel_and_agreement_benches_search_the_line_once(tmp_path, monkeypatch):
    calls = counting_search(monkeypatch)
    folder = signoff_run(tmp_path, monkeypatch, "channel")
    (folder / "cells.spice").write_text("* The cells of bench channel\n" + NETLIST.format(cell_width=3, line_width=1))
    first = channel.shared_control(1.8)
    folder = signoff_run(tmp_path, monkeypatch, "agreement")
    (folder / "cells.spice").write_text("* The cells of bench agreement\n" + NETLIST.format(cell_width=3, line_width=1))
    second = channel.shared_control(1.8)
    assert calls == [1.8]
    assert (first[0], first[2], second[0], second[2]) == (1.05, True, 1.05, False)


def test_a_changed_delay_line_searches_again(tmp_path, monkeypatch):
    calls = counting_search(monkeypatch)
    signoff_run(tmp_path, monkeypatch, "channel")
    channel.shared_control(1.8)
    signoff_run(tmp_path, monkeypatch, "agreement", line_width=2)
    channel.shared_control(1.8)
    assert calls == [1.8, 1.8]


def test_a_failed_search_fails_the_other_bench(tmp_path, monkeypatch):
    def no_control(vdd):
        sys.exit("400 ps is out of the control range")

    monkeypatch.setattr(channel, "find_control", no_control)
    signoff_run(tmp_path, monkeypatch, "channel")
    with pytest.raises(SystemExit, match="out of the control range"):
        channel.shared_control(1.8)
    signoff_run(tmp_path, monkeypatch, "agreement")
    with pytest.raises(SystemExit, match="failed"):
        channel.shared_control(1.8)


def test_held_nodes_follow_the_switch_gates_in_either_hierarchy():
    gates = ["xchannel.xarray.xcell3.gate_n", "xchannel.xarray.xcell12_gate_n"]
    assert held_nodes(gates) == ["xchannel.xarray.xcell3.hold", "xchannel.xarray.xcell12_hold"]
