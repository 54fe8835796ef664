import numpy as np
import pytest

from yellow_ramp.readout import (
    PEDESTAL_EVENTS, ReadoutError, bus_value, load_vcd, pedestal_table, read_events, subtract_pedestals)

PERIOD = 4e-9
VDD = 1.8


def bus_waveforms(cycles, fields):
    """Square waveforms, one sample every quarter period, from per-cycle values."""
    time = np.arange(len(cycles) * 4) * PERIOD / 4
    values = {name: np.repeat([cycle[name] for cycle in cycles], 4) for name in fields}
    return time, values


def readout_of(codes_by_event, gap=3):
    cycles = [{"valid": 0, "cell": 0, "code": 0}] * gap
    for codes in codes_by_event:
        cycles += [{"valid": 1, "cell": cell, "code": code} for cell, code in enumerate(codes)]
        cycles += [{"valid": 0, "cell": 0, "code": 0}] * gap
    time, values = bus_waveforms(cycles, ["valid", "cell", "code"])
    valid = values["valid"] * VDD
    cell_bits = [((values["cell"] >> bit) & 1) * VDD for bit in range(4)]
    code_bits = [((values["code"] >> bit) & 1) * VDD for bit in range(8)]
    return time, valid, cell_bits, code_bits


def test_bus_value_is_lsb_first():
    assert list(bus_value([np.array([1.8, 0.0]), np.array([0.0, 1.8])], 0.9)) == [1, 2]


def test_two_events_are_read_in_order():
    first = list(range(100, 116))
    second = list(range(255, 239, -1))
    events = read_events(*readout_of([first, second]), PERIOD, VDD / 2)
    assert events == [first, second]


def test_cut_off_readout_fails():
    time, valid, cell_bits, code_bits = readout_of([list(range(16))], gap=0)
    keep = time < 10 * PERIOD
    with pytest.raises(ReadoutError):
        read_events(time[keep], valid[keep], [b[keep] for b in cell_bits], [b[keep] for b in code_bits],
                    PERIOD, VDD / 2)


def test_cells_out_of_order_fail():
    time, valid, cell_bits, code_bits = readout_of([list(range(16))])
    cell_bits[0] = np.roll(cell_bits[0], 4)
    with pytest.raises(ReadoutError):
        read_events(time, valid, cell_bits, code_bits, PERIOD, VDD / 2)


def test_pedestal_table_averages_unequal_events_in_either_order():
    events = [[130, 126] * 8, [126, 134] * 8, [140, 130] * 8]
    forward = pedestal_table(events, events=3)
    backward = pedestal_table(events[::-1], events=3)
    assert np.allclose(forward, [1.0, -1.0] * 8)
    assert np.allclose(backward, forward)


def test_pedestal_table_takes_the_mean_not_the_median():
    events = [[100] * 16, [100] * 16, [100] * 15 + [130]]
    table = pedestal_table(events, events=3)
    assert table[15] == pytest.approx(10 - 10 / 16)
    assert table[0] == pytest.approx(-10 / 16)


def test_pedestal_table_of_the_default_events():
    pedestals = np.arange(16) - 7.5
    rng = np.random.default_rng(7)
    common = rng.normal(128, 5, PEDESTAL_EVENTS)
    swing = np.where(np.arange(PEDESTAL_EVENTS) % 2 == 0, 3.0, -3.0)
    events = common[:, None] + pedestals[None, :] + swing[:, None] * np.where(np.arange(16) < 8, 1, -1)
    assert PEDESTAL_EVENTS == 64
    table = pedestal_table(events)
    assert np.allclose(table, pedestals)
    assert table[0] < 0 < table[15]


def test_subtraction_removes_the_table():
    table = pedestal_table([[130, 126] * 8], events=1)
    assert list(table[:2]) == [2.0, -2.0]
    assert np.allclose(subtract_pedestals(np.array([140, 136] * 8), table), 138.0)


@pytest.mark.parametrize("count, events", [(1, PEDESTAL_EVENTS), (3, 2), (2, 3)])
def test_pedestal_table_with_the_wrong_number_of_events_fails(count, events):
    with pytest.raises(ReadoutError):
        pedestal_table([[128] * 16] * count, events=events)


@pytest.mark.parametrize("events", [0, -1, 1.0, True, None])
def test_pedestal_table_with_a_bad_event_count_fails(events):
    with pytest.raises(ReadoutError):
        pedestal_table([[128] * 16], events=events)


@pytest.mark.parametrize("baseline", [[[128] * 15], [[128] * 17], [128] * 16, [[[128] * 16]]])
def test_pedestal_table_with_the_wrong_number_of_cells_fails(baseline):
    with pytest.raises(ReadoutError):
        pedestal_table(baseline, events=1)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "x", None])
def test_garbled_baseline_fails(bad):
    events = [[128] * 16, [128] * 15 + [bad]]
    with pytest.raises(ReadoutError):
        pedestal_table(events, events=2)


def test_ragged_baseline_fails():
    with pytest.raises(ReadoutError):
        pedestal_table([[128] * 16, [128] * 15], events=2)


@pytest.mark.parametrize("capture", [[128] * 15, [128] * 15 + [float("nan")], [128] * 15 + ["x"]])
def test_garbled_capture_fails(capture):
    with pytest.raises(ReadoutError):
        subtract_pedestals(capture, np.zeros(16))


VCD = """$timescale 1 ps $end
$var wire 1 ! valid_d $end
$var wire 1 " cell0_d $end
$enddefinitions $end
$dumpvars
0!
1"
$end
#4000
1!
#6000
0"
#6000
1!
"""


def test_vcd_is_read_as_one_picosecond_edges(tmp_path):
    path = tmp_path / "bus.vcd"
    path.write_text(VCD)
    time, columns = load_vcd(path, ["valid_d", "cell0_d"], 1.8)
    assert np.allclose(time, [0, 4e-9, 4.001e-9, 6e-9, 6.001e-9], rtol=0, atol=1e-16)
    assert list(columns["valid_d"]) == [0, 0, 1.8, 1.8, 1.8]
    assert list(columns["cell0_d"]) == [1.8, 1.8, 1.8, 1.8, 0]
    assert np.interp(5e-9, time, columns["valid_d"]) == 1.8
    assert np.interp(3e-9, time, columns["valid_d"]) == 0


def test_vcd_timescale_is_applied(tmp_path):
    path = tmp_path / "bus.vcd"
    path.write_text(VCD.replace("1 ps", "10 ns"))
    time, _ = load_vcd(path, ["valid_d"], 1.0)
    assert np.isclose(time[1], 40e-6)


@pytest.mark.parametrize("change", [("1\"\n$end", "x\"\n$end"), ("#6000\n0", "#6000\nz"), ("#6000\n1!", "#3000\n1!"),
                                    ("$dumpvars\n0!\n", "$dumpvars\n"), ("$enddefinitions", "$nodefinitions"),
                                    ("1 ps", "1 parsec"), ("#4000", "#4k")])
def test_garbled_vcd_fails(tmp_path, change):
    path = tmp_path / "bus.vcd"
    assert change[0] in VCD
    path.write_text(VCD.replace(*change))
    with pytest.raises(ReadoutError):
        load_vcd(path, ["valid_d", "cell0_d"], 1.8)


def test_vcd_without_a_net_fails(tmp_path):
    path = tmp_path / "bus.vcd"
    path.write_text(VCD)
    with pytest.raises(ReadoutError, match="code0_d"):
        load_vcd(path, ["valid_d", "code0_d"], 1.8)


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(ReadoutError):
        load_vcd(tmp_path / "absent.vcd", ["valid_d"], 1.8)
