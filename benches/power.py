import os
import re
import subprocess
import sys
from pathlib import Path

from channel import CHANNEL_PINS, PERIOD, SINE_OFFSET, header, measured, pins_and_supply, run_ngspice
from flow import DESIGN, FLOW, FlowError, routed_design

# ANALOG EVENT
# the logic's sequence as sources: ramp reset, arm, trigger, window, conversion of 256 counts with mid-scale trim
ARM = 100e-9
TRIGGER = 300e-9
HOLD = TRIGGER + 6 * PERIOD
RELEASE = TRIGGER + 12 * PERIOD
CONVERSION_END = RELEASE + 256 * PERIOD
SINE_START = TRIGGER - 5 * PERIOD
SINE_END = TRIGGER + 5 * PERIOD

# The line runs for 6.4 ns of the event, so its current hardly depends on the control; 1.0 V is near the
# 400 ps point at every corner.
CONTROL = 1.0

# LOGIC EVENT
CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
TYPICAL_LIBERTY = CELL_LIBRARY / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
LIBERTY_SUPPLY = 1.8
TESTBENCH = Path(__file__).resolve().parent / "power_tb.sv"
SCOPE = "power_tb/dut"
WINDOW_COUNTS = 268          # in power_tb.sv, as long as the analog window from TRIGGER to CONVERSION_END

# The kit's timing model of this cell names a pin that it does not have, and no netlist uses the cell.
BROKEN_MODELS = ("SKY130_FD_SC_HD__LPFLOW_BLEEDER_1_TIMING_V",)


class PowerError(RuntimeError):
    pass


def analog_deck(vdd, vctrl):
    return header("power of the analog channel over one sampling and conversion event") + pins_and_supply(vdd) + f"""
vctrl vctrl 0 {vctrl:.5f}
* The sine runs only around the window, because a running sine sets the time step everywhere.
vin_source vin_open sine_off sin({2 * SINE_OFFSET} 0.44 250e6 {SINE_START} 0 0)
vin_end sine_off 0 sin(0 -0.44 250e6 {SINE_END} 0 0)
rin_source vin_open vin 50
varm arm 0 pwl(0 0 {ARM} 0 {ARM + 100e-12} {vdd} {HOLD} {vdd} {HOLD + 100e-12} 0)
vhold hold 0 pwl(0 0 {HOLD} 0 {HOLD + 100e-12} {vdd})
vcal_gate cal 0 0
vlow ramp_low 0 pwl(0 {vdd} {32e-9} {vdd} {32.1e-9} 0)
vref ramp_ref 0 pwl(0 0 {36e-9} 0 {36.1e-9} {vdd} {RELEASE} {vdd} {RELEASE + 100e-12} 0)
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vref_on ref_on 0 0
vref_low ref_low 0 0
vtrigger_source trigger_open 0 pulse(0 {vdd} {TRIGGER} 200p 200p 20n 10u)
rtrigger trigger_open trigger 50
xchannel {CHANNEL_PINS} channel
.options klu
.control
save i(vdd)
tran 0.5n {CONVERSION_END} 0 4n
meas tran analog_current avg i(vdd) from={TRIGGER} to={CONVERSION_END}
let analog_current_ma = -1e3 * analog_current
print analog_current_ma
.endc
.end
"""


# NAMES
# Icarus's SDF reader splits instance names at escaped dots and brackets, so the gate-level run uses plain names,
# and its VCD gets the flow's names back for OpenSTA.
def plain_names(netlist):
    """The netlist with every escaped identifier replaced by a plain one, and {escaped name: plain name}."""
    names = {}

    def plain(match):
        name = names.setdefault(match[1], f"escaped_{len(names)}")
        return name + match[2]

    if re.search(r"\bescaped_\d+\b", netlist):
        raise PowerError("the netlist already uses names of the form escaped_N")
    return re.sub(r"\\(\S+)(\s)", plain, netlist), names


def plain_sdf(sdf, names):
    """The SDF with the plain instance names, and without the wires to and from the ports."""
    def segment(text):
        return names.get(re.sub(r"\\(.)", r"\1", text), text)

    def path(match):
        return "/".join(segment(part) for part in re.split(r"(?<!\\)/", match[0]))

    # Icarus finds no bit of a bus port, so the wires to and from the ports are left out. They shift only the
    # ports' own edges.
    lines = []
    for line in sdf.splitlines():
        wire = re.match(r"\s*\(INTERCONNECT\s+(\S+)\s+(\S+)", line)
        if wire and not ("/" in wire[1] and "/" in wire[2]):
            continue
        # Icarus takes the typical value, which the header leaves empty.
        line = re.sub(r"\((VOLTAGE|TEMPERATURE) ([\d.]+)::([\d.]+)\)", r"(\1 \2:\2:\3)", line)
        lines.append(re.sub(r"[^\s()]+", path, line) if "\\" in line else line)
    return "\n".join(lines) + "\n"


def flow_names_vcd(vcd, names):
    """The VCD with the flow's names back in its scopes and variables."""
    plain = {value: key for key, value in names.items()}
    lines = []
    for line in vcd.splitlines():
        if line.startswith(("$scope", "$var")):
            line = re.sub(r"\bescaped_\d+\b", lambda match: plain[match[0]], line)
        lines.append(line)
    return "\n".join(lines) + "\n"


# REPORTS
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
GROUPS = ("Sequential", "Combinational", "Clock", "Total")


def read_power(path):
    """{group: (internal, switching, leakage, total)} in watts from OpenSTA's report_power."""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"{path} is missing")
    text = path.read_text()
    rows = {}
    for group in GROUPS:
        found = re.findall(rf"^{group}\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", text, re.M)
        if len(found) != 1:
            raise PowerError(f"{path}: no single {group} row")
        internal, switching, leakage, total = (float(value) for value in found[0])
        if min(internal, switching, leakage) < 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
            raise PowerError(f"{path}: the {group} row does not add up")
        rows[group] = (internal, switching, leakage, total)
    if abs(sum(rows[group][3] for group in GROUPS[:3]) - rows["Total"][3]) > 1e-3 * rows["Total"][3]:
        raise PowerError(f"{path}: the groups do not add up to the total")
    if rows["Total"][3] <= 0:
        raise PowerError(f"{path}: no power")
    return rows


def supply_current_ma(rows):
    return 1e3 * rows["Total"][3] / LIBERTY_SUPPLY


def read_annotation(path):
    """Pins annotated from the VCD and pins left without activity, from report_activity_annotation."""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"{path} is missing")
    text = path.read_text()
    annotated = re.findall(r"^vcd\s+(\d+)\s*$", text, re.M)
    missing = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if len(annotated) != 1 or len(missing) != 1:
        raise PowerError(f"{path}: no activity annotation")
    return int(annotated[0]), int(missing[0])


def read_window(log):
    """Start and end of the VCD window in ns, from the gate-level run's log."""
    start = re.findall(rf"^window from ({NUMBER}) ns", log, re.M)
    end = re.findall(rf"^window to ({NUMBER}) ns", log, re.M)
    if len(start) != 1 or len(end) != 1:
        raise PowerError("the gate-level run gave no window")
    return float(start[0]), float(end[0])


# RUNS
def run(arguments, directory, name, **options):
    result = subprocess.run(arguments, cwd=directory, capture_output=True, text=True, **options)
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise PowerError(f"{arguments[0]} failed: see {directory / name}.log")
    return log


def sta_session(results, commands):
    return f"""read_liberty {TYPICAL_LIBERTY}
read_verilog {results / '6_final.v'}
link_design channel_logic
read_spef {results / '6_final.spef'}
read_sdc {FLOW / 'constraint.sdc'}
{commands}
"""


def logic_current_ma(directory):
    """Supply current of the routed logic over one event after calibration, from OpenSTA at tt, in mA."""
    directory.mkdir(parents=True, exist_ok=True)
    results = routed_design() / "results" / DESIGN
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise PowerError(f"{results / name} is missing")

    # DELAYS
    (directory / "delays.tcl").write_text(sta_session(results, "set_propagated_clock [all_clocks]\n"
                                                                "write_sdf -include_typ -no_timestamp flow.sdf"))
    run(["sta", "-no_init", "-no_splash", "-exit", "delays.tcl"], directory, "delays")
    netlist, names = plain_names((results / "6_final.v").read_text())
    # The flow keeps the port name cell, a keyword of Verilog 2001's configurations.
    (directory / "netlist.v").write_text('`begin_keywords "1364-2001-noconfig"\n' + netlist + "`end_keywords\n")
    (directory / "channel_logic.sdf").write_text(plain_sdf((directory / "flow.sdf").read_text(), names))

    # GATE-LEVEL RUN
    models = CELL_LIBRARY / "verilog"
    run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", *(f"-D{name}" for name in BROKEN_MODELS),
         "-o", "power.vvp", str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"), "netlist.v",
         str(TESTBENCH)], directory, "compile")
    log = run(["vvp", "-n", "power.vvp", "+vcd=plain.vcd", "+sdf=channel_logic.sdf"], directory, "event")
    if "SDF ERROR" in log or "FATAL" in log:
        raise PowerError(f"the gate-level run failed: see {directory / 'event.log'}")
    start, end = read_window(log)
    if abs(end - start - WINDOW_COUNTS * PERIOD * 1e9) > 1e-3:
        raise PowerError(f"the window is {end - start:.1f} ns, not {WINDOW_COUNTS} counts")
    (directory / "event.vcd").write_text(flow_names_vcd((directory / "plain.vcd").read_text(), names))

    # POWER
    # Each comparator rises and falls once in the window, but OpenSTA gives a clock network its clock's
    # activity and not the VCD's, so the comparators are left as data here; clk runs through the whole window.
    (directory / "power.tcl").write_text(sta_session(results, f"""delete_clock [get_clocks comp*]
set_propagated_clock [all_clocks]
read_vcd -scope {SCOPE} event.vcd
report_activity_annotation > annotation.rpt
report_power -digits 6 > power.rpt
report_power -instances [get_cells *] -digits 6 > instances.rpt"""))
    run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], directory, "power")
    annotated, missing = read_annotation(directory / "annotation.rpt")
    if missing:
        raise PowerError(f"{missing} pins have no activity from the VCD")
    rows = read_power(directory / "power.rpt")
    print(f"logic_window_ns = {end - start:.1f}")
    print(f"logic_supply_v = {LIBERTY_SUPPLY:.2f}")
    print(f"logic_annotated_pins = {annotated}")
    for group in GROUPS[:3]:
        print(f"logic_{group.lower()}_ma = {1e3 * rows[group][3] / LIBERTY_SUPPLY:.4f}")
    return supply_current_ma(rows)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    if abs(vdd - LIBERTY_SUPPLY) > 1e-6:
        sys.exit(f"the logic's Liberty is at {LIBERTY_SUPPLY} V, the corner at {vdd} V")
    analog = measured(run_ngspice(analog_deck(vdd, CONTROL), "analog"), "analog_current_ma")
    if analog is None:
        sys.exit("analog current was not measured: see analog.log")
    print(f"analog_current_ma = {analog:.4f}")
    # the logic: the routed netlist with its parasitics, and the switching of a gate-level run with the flow's delays
    try:
        logic = logic_current_ma(Path(os.environ["SIGNOFF_DIR"]) / "logic")
    except (PowerError, FlowError) as error:
        sys.exit(f"logic current was not measured: {error}")
    print(f"logic_current_ma = {logic:.4f}")
    print(f"supply_current_ma = {analog + logic:.4f}")


if __name__ == "__main__":
    main()
