import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic_power  # noqa: E402
from logic_power import (  # noqa: E402
    Activity, Nets, Parser, PowerError, combine, copies_of, delayed_netlist, edges, instance_steps, liberty_timing,
    longest_path, needed_walk, output_delays, read_vcd, state_walks, tokenize, window_of)

VDD = 1.8

# A clock on in_bits[0] with a 10 ns period, high from 5 ns; in_bits[1] held high. The window is [20, 60) ns,
# so it holds exactly four rises and four falls of the clock (25, 35, 45, 55 and 30, 40, 50, 60 excluded).
VCD = """$date today $end
$version test $end
$timescale 1ps $end
$scope module logic_power_tb $end
$scope module dut $end
$var wire 2 ! in_bits [1:0] $end
$var wire 1 " n1 $end
$var wire 1 # out $end
$upscope $end
$var reg 1 $ window $end
$upscope $end
$enddefinitions $end
#20000
$dumpvars
b10 !
1"
0#
1$
$end
"""


def clock_changes(start=25000, stop=60000):
    text = ""
    high = False
    for stamp in range(start, stop + 1, 5000):
        high = not high
        text += f"#{stamp}\nb1{int(high)} !\n{int(not high)}\"\n{int(high)}#\n"
    return text


def write(tmp_path, text, name="run.vcd"):
    path = tmp_path / name
    path.write_text(text)
    return path


def good_vcd(tmp_path):
    body = clock_changes()
    # the window closes at 60 ns, in the same time step as a clock fall
    body = body.replace("#60000\n", "#60000\n0$\n")
    return write(tmp_path, VCD + body + "#61000\n")


# VCD READER
def test_clock_edges_in_window_are_counted_once(tmp_path):
    changes = read_vcd(good_vcd(tmp_path))
    start, end = window_of(changes)
    assert (start, end) == (pytest.approx(20e-9), pytest.approx(60e-9))
    assert edges(changes[("logic_power_tb.dut", "in_bits[0]")], start, end) == (4, 3)
    assert edges(changes[("logic_power_tb.dut", "in_bits[1]")], start, end) == (0, 0)
    assert edges(changes[("logic_power_tb.dut", "n1")], start, end) == (3, 4)


def test_vector_bits_are_split_msb_first(tmp_path):
    changes = read_vcd(good_vcd(tmp_path))
    assert changes[("logic_power_tb.dut", "in_bits[1]")][0] == (pytest.approx(20e-9), "1")
    assert changes[("logic_power_tb.dut", "in_bits[0]")][0] == (pytest.approx(20e-9), "0")


def test_timescale_is_applied(tmp_path):
    text = good_vcd(tmp_path).read_text().replace("1ps", "10ps")
    start, end = window_of(read_vcd(write(tmp_path, text, "scaled.vcd")))
    assert (start, end) == (pytest.approx(200e-9), pytest.approx(600e-9))


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(PowerError, match="missing"):
        read_vcd(tmp_path / "absent.vcd")


def test_empty_vcd_fails(tmp_path):
    with pytest.raises(PowerError):
        read_vcd(write(tmp_path, ""))


@pytest.mark.parametrize("damage", [
    ("$enddefinitions $end\n", ""),                     # header never ends
    ("b10 !\n", "b12 !\n"),                             # not a binary digit
    ("1\"\n0#\n", "1\"\n0%\n"),                         # unknown identifier code
    ("#25000\n", "#2x000\n"),                           # broken time stamp
    ("#30000\n", "#10000\n"),                           # time runs back
    ("$var wire 1 \" n1 $end", "$var wire 1 \" n1"),    # unclosed declaration
])
def test_garbled_vcd_fails(tmp_path, damage):
    text = good_vcd(tmp_path).read_text()
    assert damage[0] in text
    with pytest.raises(PowerError):
        read_vcd(write(tmp_path, text.replace(damage[0], damage[1], 1), "garbled.vcd"))


def test_truncated_vcd_has_no_window(tmp_path):
    text = good_vcd(tmp_path).read_text()
    changes = read_vcd(write(tmp_path, text[:text.index("#45000")], "truncated.vcd"))
    with pytest.raises(PowerError, match="window"):
        window_of(changes)


def test_unknown_level_inside_window_fails(tmp_path):
    text = good_vcd(tmp_path).read_text()
    assert "#35000\nb11 !" in text
    text = text.replace("#35000\nb11 !", "#35000\nb1x !")
    changes = read_vcd(write(tmp_path, text, "unknown.vcd"))
    start, end = window_of(changes)
    with pytest.raises(PowerError, match="unknown"):
        edges(changes[("logic_power_tb.dut", "in_bits[0]")], start, end)


# COMBINING
NETLIST = """module channel_logic(in_bits, out);
  input [1:0] in_bits;
  output out;
  wire n1;
  inverter u1 (.A(in_bits[0]), .Y(n1));
  nand u2 (.A(n1), .B(in_bits[1]), .Y(out));
endmodule
"""
PORTS = {"inverter": (["A"], ["Y"], False), "nand": (["A", "B"], ["Y"], False)}
TABLES = {
    "inverter": {("A", True, (0,), (1,)): (2e-15, (0,)), ("A", False, (1,), (0,)): (3e-15, (1,))},
    "nand": {("A", True, (0, 1), (1,)): (5e-15, (0,)), ("A", False, (1, 1), (0,)): (7e-15, (1,))},
}
CAPACITANCE = {"inverter": {"A": 2e-15}, "nand": {"A": 1.5e-15, "B": 1e-15}}
LEAKAGE = {"inverter": 1e-9, "nand": 2e-9}


def activity(tmp_path):
    netlist = Parser(tokenize(NETLIST)).parse()
    return Activity(netlist, PORTS, read_vcd(good_vcd(tmp_path)))


def test_window_energy_parts(tmp_path):
    energy = combine(activity(tmp_path), PORTS, TABLES, CAPACITANCE, LEAKAGE, VDD, wire=1e-15, port_load=4e-15)
    # inverter: 4 rises (2 fJ) and 3 falls (3 fJ); nand A: 3 rises (5 fJ) and 4 falls (7 fJ)
    assert energy.internal == pytest.approx(4 * 2e-15 + 3 * 3e-15 + 3 * 5e-15 + 4 * 7e-15, rel=1e-9)
    # in_bits[0]: 4 rises of 2 + 1 fF; n1: 3 rises of 1.5 + 1 fF; out: 4 rises of 4 + 1 fF; in_bits[1] holds
    assert energy.net == pytest.approx((4 * 3e-15 + 3 * 2.5e-15 + 4 * 5e-15) * VDD ** 2, rel=1e-9)
    assert energy.leakage == pytest.approx(3e-9 * VDD * 40e-9, rel=1e-9)
    assert energy.duration == pytest.approx(40e-9)
    assert energy.matches == {"exact": 14}
    assert energy.current_ma(energy.total(), VDD) == pytest.approx(1e3 * energy.total() / 40e-9 / VDD)


def test_missing_state_falls_back_to_the_pin(tmp_path):
    tables = {**TABLES, "nand": {("A", True, (0, 0), (1,)): (5e-15, (1,)), ("A", False, (1, 0), (1,)): (7e-15, (1,))}}
    energy = combine(activity(tmp_path), PORTS, tables, CAPACITANCE, LEAKAGE, VDD, wire=0.0, port_load=0.0)
    assert energy.matches == {"exact": 7, "pin": 7}
    assert energy.internal == pytest.approx(4 * 2e-15 + 3 * 3e-15 + 3 * 5e-15 + 4 * 7e-15, rel=1e-9)


def test_missing_capacitance_fails(tmp_path):
    capacitance = {"inverter": {"A": 2e-15}, "nand": {"B": 1e-15}}
    with pytest.raises(PowerError, match="capacitance"):
        combine(activity(tmp_path), PORTS, TABLES, capacitance, LEAKAGE, VDD, wire=0.0, port_load=0.0)


def test_simultaneous_inputs_are_taken_in_pin_order():
    first = [(0.0, "0"), (1.0, "1")]
    second = [(0.0, "0"), (1.0, "1")]
    output = [(0.0, "1"), (1.0, "0")]
    steps = instance_steps([first, second], [output], 0.0, 2.0)
    assert steps == [(0, (0, 0), (1,)), (1, (1, 0), None)]


# CHARACTERISATION WALK
def test_walk_takes_every_needed_step():
    needed = {(0, 0b000), (2, 0b011), (1, 0b101), (0, 0b110), (2, 0b100)}
    start, flips = needed_walk(3, needed)
    state, taken = start, set()
    for bit in flips:
        taken.add((bit, state))
        state ^= 1 << bit
    assert needed <= taken


def flop_model():
    """A D flop with CLK on bit 0 and D on bit 1: a rising clock copies D, every other step holds Q."""
    learned = {}
    for state in range(4):
        for level in (0, 1):
            for bit in (0, 1):
                copied = bit == 0 and not state & 1
                learned[(state, (level,), bit)] = ((state >> 1) & 1,) if copied else (level,)
    return learned


def test_flop_walk_reaches_both_stored_levels():
    learned = flop_model()
    needed = {(0, 0b10, (0,)), (0, 0b00, (1,)), (1, 0b01, (1,)), (1, 0b11, (0,))}
    walks = state_walks(2, needed, learned, (0, (0,)))
    taken = set()
    for walk in walks:
        inputs, outputs = 0, (0,)
        for bit in walk:
            taken.add((bit, inputs, outputs))
            inputs, outputs = inputs ^ (1 << bit), learned[(inputs, outputs, bit)]
    assert needed <= taken
    assert all(len(walk) <= logic_power.SLOTS for walk in walks)


def test_copies_split_the_walk(monkeypatch):
    monkeypatch.setattr(logic_power, "SLOTS", 4)
    needed = {(bit, state, None) for bit in range(3) for state in range(8)}
    copies = copies_of(["A", "B", "C"], False, needed)
    assert all(len(flips) <= 4 for _start, flips in copies)
    assert sum(len(flips) for _start, flips in copies) >= len(needed)
    assert copies_of(["A"], False, set()) == [(0, [])]


# DELAYS
def flat_table(value):
    return (np.array([0.01e-9, 1.5e-9]), np.array([0.5e-15, 100e-15]), np.full((2, 2), value))


CHAIN = """module channel_logic(in_bits, out_bits);
  input [1:0] in_bits;
  output [0:0] out_bits;
  wire q;
  wire a;
  wire b;
  flop first (.CLK(in_bits[0]), .D(in_bits[1]), .Q(q));
  inverter one (.A(q), .Y(a));
  inverter two (.A(a), .Y(b));
  flop second (.CLK(in_bits[0]), .D(b), .Q(out_bits[0]));
endmodule
"""
CHAIN_PORTS = {"flop": (["CLK", "D"], ["Q"], True), "inverter": (["A"], ["Y"], False)}


def chain_timing(flop_delay, inverter_delay):
    def arcs(delay):
        return [{"cell_rise": flat_table(delay), "cell_fall": flat_table(delay)}]
    return {"flop": ({"CLK": 1e-15, "D": 1e-15}, {"CLK"}, {"Q": arcs(flop_delay)}),
            "inverter": ({"A": 1e-15}, set(), {"Y": arcs(inverter_delay)})}


def test_longest_path_runs_from_flop_to_flop():
    netlist = Parser(tokenize(CHAIN)).parse()
    timing = chain_timing(2e-9, 1.5e-9)
    nets = Nets()
    delays = output_delays(netlist, CHAIN_PORTS, timing, nets, 0.0)
    assert delays["a"] == pytest.approx((1.5e-9, 1.5e-9))
    assert longest_path(netlist, CHAIN_PORTS, timing, nets, delays) == pytest.approx(5e-9)


def test_delays_are_scaled_to_fit_the_period():
    netlist = Parser(tokenize(CHAIN)).parse()
    text, longest, scale = delayed_netlist(netlist, CHAIN_PORTS, chain_timing(2e-9, 1.5e-9), 0.0)
    assert longest == pytest.approx(5e-9)
    assert scale == pytest.approx(0.9 * 4e-9 / 5e-9)
    assert "assign #(1.0800, 1.0800) \\a  = \\a$cell ;" in text
    _text, _longest, scale = delayed_netlist(netlist, CHAIN_PORTS, chain_timing(0.5e-9, 0.5e-9), 0.0)
    assert scale == 1.0


LIBERTY = """library (test) {
    cell ("inverter") {
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0010000000, 0.0110000000");
                    values("0.1000000000, 0.2000000000", \\
                        "0.3000000000, 0.4000000000");
                }
                related_pin : "A";
            }
        }
    }
}
"""


def test_liberty_tables_are_read_in_seconds_and_farads(tmp_path):
    path = write(tmp_path, LIBERTY, "cells.lib")
    capacitance, clocks, arcs = liberty_timing(path, ["inverter"])["inverter"]
    assert capacitance == {"A": pytest.approx(2e-15)}
    assert clocks == set()
    assert logic_power.arc_mean(arcs["Y"], "cell_rise", 0.01e-9, 6e-15) == pytest.approx(0.15e-9)
    assert logic_power.arc_mean(arcs["Y"], "cell_fall", 0.01e-9, 6e-15) is None


def test_garbled_liberty_table_fails(tmp_path):
    path = write(tmp_path, LIBERTY.replace('"0.3000000000, 0.4000000000"', '"0.3000000000"'), "cells.lib")
    with pytest.raises(PowerError, match="garbled"):
        liberty_timing(path, ["inverter"])
