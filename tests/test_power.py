import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import power  # noqa: E402
from power import (  # noqa: E402
    PowerError, flow_names_vcd, plain_names, plain_sdf, read_annotation, read_power, read_window, supply_current_ma)


def write(tmp_path, text, name="power.rpt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# POWER REPORT
def test_known_report_is_read_in_watts():
    rows = read_power(CASES / "power.rpt")
    assert rows["Total"] == pytest.approx((1.4e-3, 0.4e-3, 0.0, 1.8e-3))
    assert rows["Sequential"][3] == pytest.approx(0.95e-3)
    assert rows["Combinational"][3] == pytest.approx(0.2e-3)
    assert rows["Clock"][3] == pytest.approx(0.65e-3)


def test_current_is_power_over_the_supply():
    # 1.8 mW at 1.8 V
    assert supply_current_ma(read_power(CASES / "power.rpt")) == pytest.approx(1.0, rel=1e-9)


def test_missing_report_fails(tmp_path):
    with pytest.raises(PowerError, match="missing"):
        read_power(tmp_path / "power.rpt")


@pytest.mark.parametrize("damage", [
    ("Total                1.400000e-03", "Total                1.40000x-03"),     # not a number
    ("Clock                4.000000e-04", "Clock                5.000000e-04"),     # row does not add up
    ("Total                1.400000e-03 4.000000e-04 0.000000e+00 1.800000e-03",
     "Total                1.500000e-03 4.000000e-04 0.000000e+00 1.900000e-03"),  # groups do not add up
    ("Sequential           9.000000e-04", "Sequent              9.000000e-04"),     # a group gone
])
def test_garbled_report_fails(tmp_path, damage):
    text = (CASES / "power.rpt").read_text()
    assert damage[0] in text
    with pytest.raises(PowerError):
        read_power(write(tmp_path, text.replace(damage[0], damage[1])))


def test_report_given_twice_fails(tmp_path):
    text = (CASES / "power.rpt").read_text()
    with pytest.raises(PowerError, match="no single"):
        read_power(write(tmp_path, text + text))


# ANNOTATION AND WINDOW
def test_annotation_counts_are_read(tmp_path):
    assert read_annotation(CASES / "power_annotation.rpt") == (6107, 3)
    with pytest.raises(PowerError, match="annotation"):
        read_annotation(write(tmp_path, "vcd 6107\n", "annotation.rpt"))
    with pytest.raises(PowerError, match="missing"):
        read_annotation(tmp_path / "absent.rpt")


def test_window_is_read_from_the_run_log():
    log = "calibrated at 6782.0 ns, trim 22\nwindow from 6988.7 ns\nwindow to 8060.7 ns, release at 7027.5 ns\n"
    assert read_window(log) == (6988.7, 8060.7)
    with pytest.raises(PowerError, match="no window"):
        read_window(log.replace("window to", "window at"))


# NAMES
NETLIST = r"""module channel_logic (clk, cell);
 input clk;
 output [3:0] cell;
 wire \clknet_0_comp[15] ;
 sky130_fd_sc_hd__dfrtp_1 \cells[0].register.code[0]$_DFFE_PP0N_  (.CLK(\clknet_0_comp[15] ), .Q(cell[0]));
 sky130_fd_sc_hd__clkbuf_4 \clkbuf_0_comp[15]  (.A(clk), .X(\clknet_0_comp[15] ));
 sky130_fd_sc_hd__inv_1 _0996_ (.A(cell[0]), .Y(cell[1]));
endmodule
"""


def test_escaped_names_become_plain_and_consistent():
    text, names = plain_names(NETLIST)
    assert set(names) == {"clknet_0_comp[15]", "cells[0].register.code[0]$_DFFE_PP0N_", "clkbuf_0_comp[15]"}
    assert "\\" not in text
    net = names["clknet_0_comp[15]"]
    assert text.count(net) == 3
    assert f"sky130_fd_sc_hd__clkbuf_4 {names['clkbuf_0_comp[15]']}  (.A(clk)" in text
    assert "_0996_ (.A(cell[0])" in text


def test_a_netlist_with_plain_names_taken_fails():
    with pytest.raises(PowerError, match="escaped_N"):
        plain_names(NETLIST.replace("_0996_", "escaped_3"))


SDF = r""" (VOLTAGE 1.800::1.800)
 (TEMPERATURE 25.000::25.000)
    (INTERCONNECT clk clkbuf_0_comp\[15\]/A (0.122:0.122:0.122) (0.076:0.076:0.076))
    (INTERCONNECT clkbuf_0_comp\[15\]/X cells\[0\]\.register\.code\[0\]\$_DFFE_PP0N_/CLK (0.010:0.010:0.010) (0.020:0.020:0.020))
    (INTERCONNECT _0996_/Y cell[1] (0.001:0.001:0.001) (0.001:0.001:0.001))
  (INSTANCE cells\[0\]\.register\.code\[0\]\$_DFFE_PP0N_)
  (INSTANCE _0996_)
"""


def test_sdf_takes_the_plain_names_and_drops_the_port_wires():
    _text, names = plain_names(NETLIST)
    code, buffer = names["cells[0].register.code[0]$_DFFE_PP0N_"], names["clkbuf_0_comp[15]"]
    lines = plain_sdf(SDF, names).splitlines()
    assert lines[0] == " (VOLTAGE 1.800:1.800:1.800)"
    assert lines[1] == " (TEMPERATURE 25.000:25.000:25.000)"
    assert lines[2] == f"    (INTERCONNECT {buffer}/X {code}/CLK (0.010:0.010:0.010) (0.020:0.020:0.020))"
    assert lines[3] == f"  (INSTANCE {code})"
    assert lines[4] == "  (INSTANCE _0996_)"
    assert len(lines) == 5


def test_vcd_gets_the_flow_names_back():
    _text, names = plain_names(NETLIST)
    code = names["cells[0].register.code[0]$_DFFE_PP0N_"]
    vcd = f"$scope module {code} $end\n$var wire 1 ! Q $end\n$upscope $end\n#0\n1!\n"
    assert flow_names_vcd(vcd, names).splitlines()[0] == "$scope module cells[0].register.code[0]$_DFFE_PP0N_ $end"
    assert flow_names_vcd(vcd, names).splitlines()[1:] == vcd.splitlines()[1:]


# ROUTED DESIGN
@pytest.mark.parametrize("present", [(), ("6_final.v",), ("6_final.spef",)])
def test_missing_routed_design_fails(tmp_path, monkeypatch, present):
    results = tmp_path / "flow" / "results" / power.DESIGN
    results.mkdir(parents=True)
    for name in present:
        (results / name).write_text("")
    monkeypatch.setattr(power, "routed_design", lambda: tmp_path / "flow")
    with pytest.raises(PowerError, match="missing"):
        power.logic_current_ma(tmp_path / "logic")
