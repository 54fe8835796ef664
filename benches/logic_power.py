import argparse
import os
import re
import subprocess
import sys
import time
from bisect import bisect_left, bisect_right
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from netlist_to_spice import Nets, Parser, read_cell_pins, tokenize  # noqa: E402

CELL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
CELL_MODELS = CELL_LIBRARY / "verilog"
CELL_SPICE = CELL_LIBRARY / "spice" / "sky130_fd_sc_hd.spice"
NETLIST = ROOT / "build" / "logic" / "channel_logic.v"
TESTBENCH = ROOT / "benches" / "logic_power_tb.sv"
SCOPE = "logic_power_tb.dut"
MARKER = ("logic_power_tb", "window")
PERIOD = 4e-9
MINIMUM_COUNTS = 100
FLOP_DELAY = "#0.001"        # in the kit's flop models, ns; the Liberty delay follows at the output
SUPPLY_PINS = {"VPWR": "supply", "VPB": "supply", "VGND": "0", "VNB": "0"}

# CHARACTERISATION
SLOTS = 32                   # input steps a cell copy takes in the deck
SETTLE = 2e-9
SLOT = 1.5e-9
EDGE_DELAY = 0.1e-9
EDGE = 120e-12               # full-swing ramp, close to 100 ps from 10 to 90 %
STEP = 0.25e-9
LOAD = 3e-15                 # on every output of a characterised cell
LOW, HIGH = 0.2, 0.8         # fractions of the supply for a settled logic level
MODEL_STEPS = 2000
WRITTEN = 100                # vectors a wrdata command

# NET ESTIMATE
WIRE_PER_FANOUT = 1e-15
PORT_LOAD = ("sky130_fd_sc_hd__buf_2", "A")   # every output port drives one kit buffer


class PowerError(RuntimeError):
    pass


# VCD
def read_vcd(path):
    """Value changes of every bit as {(scope, bit): [(seconds, value)]}, the first at the first dump."""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"{path} is missing")
    tokens = path.read_text().split()
    if not tokens:
        raise PowerError(f"{path} is empty")
    position = 0
    scale = None
    scope = []
    codes = defaultdict(list)   # identifier code -> [(scope, name, bits)]

    def until_end():
        nonlocal position
        start = position
        while position < len(tokens) and tokens[position] != "$end":
            position += 1
        if position == len(tokens):
            raise PowerError(f"{path}: a {tokens[start - 1]} section is not closed")
        position += 1
        return tokens[start:position - 1]

    # HEADER
    while True:
        if position >= len(tokens):
            raise PowerError(f"{path}: no $enddefinitions")
        keyword = tokens[position]
        position += 1
        if keyword == "$timescale":
            text = "".join(until_end())
            match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", text)
            if not match:
                raise PowerError(f"{path}: timescale '{text}' is not understood")
            unit = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[match[2]]
            scale = int(match[1]) * unit
        elif keyword == "$scope":
            words = until_end()
            if len(words) != 2:
                raise PowerError(f"{path}: scope '{' '.join(words)}' is garbled")
            scope.append(words[1])
        elif keyword == "$upscope":
            until_end()
            if not scope:
                raise PowerError(f"{path}: $upscope without a scope")
            scope.pop()
        elif keyword == "$var":
            words = until_end()
            if len(words) not in (4, 5) or not words[1].isdigit():
                raise PowerError(f"{path}: variable '{' '.join(words)}' is garbled")
            size, code, name = int(words[1]), words[2], words[3].lstrip("\\")
            if len(words) == 5:
                match = re.fullmatch(r"\[(\d+)(?::(\d+))?\]", words[4])
                if not match:
                    raise PowerError(f"{path}: range '{words[4]}' of {name} is garbled")
                high = int(match[1])
                low = int(match[2]) if match[2] is not None else high
            else:
                high = low = None
            if high is None:
                if size != 1:
                    raise PowerError(f"{path}: {name} has {size} bits and no range")
                bits = [name]
            else:
                step = -1 if high >= low else 1
                bits = [f"{name}[{index}]" for index in range(high, low + step, step)]
                if len(bits) != size:
                    raise PowerError(f"{path}: {name} has {size} bits and a range of {len(bits)}")
            codes[code].append((".".join(scope), name, bits))
        elif keyword == "$enddefinitions":
            until_end()
            break
        elif keyword.startswith("$"):
            until_end()
        else:
            raise PowerError(f"{path}: '{keyword}' in the header")
    if scale is None:
        raise PowerError(f"{path}: no timescale")
    if not codes:
        raise PowerError(f"{path}: no variables")

    # CHANGES
    changes = {}
    for entries in codes.values():
        for scope_name, _name, bits in entries:
            for bit in bits:
                changes[(scope_name, bit)] = []
    now = None

    def record(code, value):
        if code not in codes:
            raise PowerError(f"{path}: change of unknown variable '{code}' at {now}")
        if now is None:
            raise PowerError(f"{path}: a change before the first time stamp")
        for scope_name, name, bits in codes[code]:
            if len(value) > len(bits):
                raise PowerError(f"{path}: {len(value)} bits for {name} of {len(bits)}")
            fill = value[0] if value[0] in "xz" else "0"
            for bit, digit in zip(bits, fill * (len(bits) - len(value)) + value):
                events = changes[(scope_name, bit)]
                if events and events[-1][0] == now:
                    events.pop()
                if not events or events[-1][1] != digit:
                    events.append((now, digit))

    while position < len(tokens):
        token = tokens[position]
        position += 1
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise PowerError(f"{path}: time stamp '{token}' is garbled")
            stamp = int(token[1:]) * scale
            if now is not None and stamp < now:
                raise PowerError(f"{path}: time runs back at '{token}'")
            now = stamp
        elif token in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        elif token == "$comment":
            until_end()
        elif token[0] in "01xzXZ":
            record(token[1:], token[0].lower())
        elif token[0] in "bB":
            if position >= len(tokens) or not re.fullmatch(r"[01xzXZ]+", token[1:]):
                raise PowerError(f"{path}: vector change '{token}' is garbled")
            record(tokens[position], token[1:].lower())
            position += 1
        elif token[0] in "rR":
            position += 1
        else:
            raise PowerError(f"{path}: '{token}' is not a value change")
    return changes


def window_of(changes):
    """Start and end of the marked window: the marker rises once and falls once."""
    events = changes.get(MARKER)
    if events is None:
        raise PowerError(f"the VCD has no {'.'.join(MARKER)} marker")
    levels = [value for _, value in events]
    if levels != ["1", "0"]:
        raise PowerError(f"the window marker goes {' '.join(levels)}, not once high and once low")
    return events[0][0], events[1][0]


def edges(events, start, end):
    """(rises, falls) of one bit inside (start, end); the value at the start is its level from before."""
    level = None
    rises = falls = 0
    for stamp, value in events:
        if stamp > start and stamp < end:
            if level in ("x", "z", None) or value in ("x", "z"):
                raise PowerError(f"an unknown level inside the window at {stamp * 1e9:.3f} ns")
            rises += level == "0" and value == "1"
            falls += level == "1" and value == "0"
        if stamp >= end:
            break
        level = value
    return rises, falls


# CELLS
def cell_ports(names):
    """{cell: (inputs, outputs, sequential)} from the kit's Verilog models, supply pins left out."""
    text = (CELL_MODELS / "sky130_fd_sc_hd.v").read_text()
    bodies = defaultdict(str)
    for match in re.finditer(r"^module\s+(\w+)\s*\((.*?)^endmodule", text, re.S | re.M):
        bodies[match[1]] += match[2]

    def sequential(name, depth=0):
        body = bodies[name]
        if re.search(r"udp_(dff|dlatch)", body):
            return True
        inner = set(re.findall(r"^\s*(sky130_fd_sc_hd__(?!udp)\w+)\s", body, re.M)) - {name}
        return depth < 3 and any(sequential(cell, depth + 1) for cell in inner)

    ports = {}
    for name in names:
        if name not in bodies:
            raise PowerError(f"{name} has no Verilog model in {CELL_MODELS}")
        first = re.search(r"^module\s+" + name + r"\s*\((.*?)^endmodule", text, re.S | re.M)[1]
        inputs = [pin for pin in re.findall(r"^\s*input\s+(\w+)\s*;", first, re.M) if pin not in SUPPLY_PINS]
        outputs = re.findall(r"^\s*output\s+(\w+)\s*;", first, re.M)
        if not outputs:
            raise PowerError(f"{name} has no output in its Verilog model")
        ports[name] = (inputs, outputs, sequential(name))
    return ports


def needed_walk(count, needed):
    """Input bits to flip from a start state so that every needed (bit, state before) step is taken.

    The walk goes to the nearest step not yet taken, one bit at a time, so it takes some steps on the way."""
    remaining = set(needed)
    if not remaining:
        return 0, []
    start = min(remaining)[1]
    state = start
    flips = []
    while remaining:
        bit, origin = min(remaining, key=lambda step: (bin(step[1] ^ state).count("1"), step))
        for other in range(count):
            if (origin ^ state) >> other & 1:
                remaining.discard((other, state))
                flips.append(other)
                state ^= 1 << other
        remaining.discard((bit, state))
        flips.append(bit)
        state ^= 1 << bit
    return start, flips


def state_walks(count, needed, learned, start):
    """Walks of at most SLOTS input bits from the all-low input state that take every needed (bit, state) step.

    A state is (inputs, outputs). The outputs after a step come from the cell's logic model; a step that it
    never took is expected to keep them."""
    def after(state, bit):
        return state[0] ^ (1 << bit), learned.get((state[0], state[1], bit), state[1])

    def route(state, remaining):
        tails = defaultdict(list)
        for bit, inputs, outputs in remaining:
            tails[(inputs, outputs)].append(bit)
        paths = {state: []}
        queue = [state]
        for current in queue:
            if current in tails:
                return paths[current] + [min(tails[current])]
            for bit in range(count):
                following = after(current, bit)
                if following not in paths:
                    paths[following] = paths[current] + [bit]
                    queue.append(following)
        return None

    remaining = set(needed)
    walks = []
    while remaining:
        state, walk = start, []
        while remaining:
            path = route(state, remaining)
            if path is None or len(walk) + len(path) > SLOTS:
                break
            for bit in path:
                remaining.discard((bit, *state))
                state = after(state, bit)
                walk.append(bit)
        if not walk:
            break
        walks.append(walk)
    return walks


def copies_of(inputs, sequential, needed, learned=None, start_outputs=None):
    """[(start inputs, flips)] for the copies of one cell in the deck; a cell with no steps gets one for leakage."""
    if sequential:
        walks = state_walks(len(inputs), {step for step in needed if step[2] is not None}, learned or {},
                            (0, start_outputs))
        return [(0, walk) for walk in walks] or [(0, [])]
    first, flips = needed_walk(len(inputs), {step[:2] for step in needed})
    if not flips:
        return [(first, [])]
    copies = []
    state = first
    for position in range(0, len(flips), SLOTS):
        chunk = flips[position:position + SLOTS]
        copies.append((state, chunk))
        for bit in chunk:
            state ^= 1 << bit
    return copies


def number(value):
    return f"{value:.6g}"


def model_transitions(ports, directory):
    """{cell: {(input state, output levels, input index): output levels after}} of every cell with state.

    They come from a seeded random walk of the kit's Verilog model of each cell, long enough to take every
    step from every reachable state."""
    cells = sorted(cell for cell, (_inputs, _outputs, sequential) in ports.items() if sequential)
    if not cells:
        return {}
    lines = ["`timescale 1ns/1ps", "module cell_walk;", "  integer seed = 1;", "  integer bit_index;"]
    for position, cell in enumerate(cells):
        inputs, outputs, _sequential = ports[cell]
        pins = [f".{pin}(in{position}[{index}])" for index, pin in enumerate(inputs)]
        pins += [f".{pin}(out{position}[{index}])" for index, pin in enumerate(outputs)]
        lines += [f"  reg [{len(inputs) - 1}:0] in{position} = 0;", f"  wire [{len(outputs) - 1}:0] out{position};",
                  f"  {cell} cell{position} ({', '.join(pins)});"]
    lines.append("  initial begin")
    for position, cell in enumerate(cells):
        count = len(ports[cell][0])
        lines += ["    #1;", f'    $display("{position} - %b %b", in{position}, out{position});',
                  f"    repeat ({MODEL_STEPS}) begin",
                  f"      bit_index = {{$random(seed)}} % {count};",
                  f"      in{position}[bit_index] = ~in{position}[bit_index];",
                  "      #1;",
                  f'      $display("{position} %0d %b %b", bit_index, in{position}, out{position});',
                  "    end"]
    lines += ["  end", "endmodule"]
    (directory / "cell_walk.v").write_text("\n".join(lines) + "\n")
    program = directory / "cell_walk.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY={FLOP_DELAY}", "-o", str(program),
                               str(CELL_MODELS / "primitives.v"), str(CELL_MODELS / "sky130_fd_sc_hd.v"),
                               str(directory / "cell_walk.v")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise PowerError(f"iverilog failed on the cell walk: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    if run.returncode != 0:
        raise PowerError(f"the cell walk failed: {run.stderr.strip()}")
    learned = defaultdict(dict)
    previous = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) != 4 or not words[0].isdigit():
            continue
        cell = cells[int(words[0])]
        inputs, outputs = words[2][::-1], words[3][::-1]
        known = re.fullmatch(r"[01]+", inputs + outputs)
        state = (int(words[2], 2), tuple(int(digit) for digit in outputs)) if known else None
        if words[1] != "-" and previous.get(cell) and state:
            learned[cell][(*previous[cell], int(words[1]))] = state[1]
        previous[cell] = state
    for cell in cells:
        if not learned[cell]:
            raise PowerError(f"the cell walk gave no steps of {cell}")
    return learned


def start_levels(ports, pin_order, vdd, header, directory):
    """{cell: output levels} of every cell with state, at its operating point with all inputs low."""
    cells = sorted(cell for cell, (_inputs, _outputs, sequential) in ports.items() if sequential)
    if not cells:
        return {}
    lines = ["operating point of the cells with state, all inputs low", f".include {header}"]
    probes = []
    for position, cell in enumerate(cells):
        name = f"s{position}"
        nodes = [SUPPLY_PINS.get(pin, f"{name}_{pin.lower()}") for pin in pin_order[cell]]
        lines.append(f"x{name} {' '.join(nodes)} {cell}")
        lines += [f"v{name}_{pin.lower()} {name}_{pin.lower()} 0 0" for pin in ports[cell][0]]
        probes += [f"v({name}_{pin.lower()})" for pin in ports[cell][1]]
    lines += [f"vsupply supply 0 {vdd}", ".control", "set num_threads=1", "op", f"print {' '.join(probes)}",
              ".endc", ".end"]
    output = run_ngspice("\n".join(lines) + "\n", "start", directory)
    levels = {}
    for position, cell in enumerate(cells):
        values = []
        for pin in ports[cell][1]:
            probe = f"v(s{position}_{pin.lower()})"
            match = re.search(rf"^{re.escape(probe)} = (\S+)", output, re.M | re.I)
            if not match:
                raise PowerError(f"the operating point gave no {probe}")
            values.append(level_of(float(match[1]), vdd, f"{cell} {pin} at its operating point"))
        levels[cell] = tuple(values)
    return levels


def characterisation_deck(ports, pin_order, vdd, header, needed, learned, starts):
    """The deck and, for each copy, what it holds."""
    lines = ["supply energy and pin charge of the logic's cells, one input step a slot",
             f".include {header}"]
    copies = []
    for cell in sorted(ports):
        inputs, outputs, sequential = ports[cell]
        for start, flips in copies_of(inputs, sequential, needed.get(cell, set()), learned.get(cell, {}),
                                      starts.get(cell)):
            name = f"c{len(copies)}"
            copies.append({"name": name, "cell": cell, "start": start, "flips": flips})
            nodes = []
            for pin in pin_order[cell]:
                if pin in SUPPLY_PINS:
                    nodes.append(f"{name}_supply" if SUPPLY_PINS[pin] == "supply" else "0")
                else:
                    nodes.append(f"{name}_{pin.lower()}")
            lines.append(f"x{name} {' '.join(nodes)} {cell}")
            lines.append(f"v{name}_supply {name}_supply 0 {vdd}")
            for index, pin in enumerate(inputs):
                level = vdd * ((start >> index) & 1)
                points = [f"0 {number(level)}"]
                for slot, bit in enumerate(flips):
                    if bit == index:
                        moment = SETTLE + slot * SLOT + EDGE_DELAY
                        new = vdd - level
                        points.append(f"{number(moment)} {number(level)} {number(moment + EDGE)} {number(new)}")
                        level = new
                lines.append(f"v{name}_{pin.lower()} {name}_{pin.lower()} 0 pwl({' '.join(points)})")
            for pin in outputs:
                lines.append(f"c{name}_{pin.lower()} {name}_{pin.lower()} 0 {number(LOAD)}")
    stop = SETTLE + max(len(copy["flips"]) for copy in copies) * SLOT
    vectors = []
    lets = []
    for copy in copies:
        name = copy["name"]
        inputs, outputs, _sequential = ports[copy["cell"]]
        lets.append(f"let q_{name}_supply = integ(i(v{name}_supply))")
        vectors += [f"q_{name}_supply", f"i(v{name}_supply)"]
        for pin in inputs:
            lets.append(f"let q_{name}_{pin.lower()} = integ(i(v{name}_{pin.lower()}))")
            vectors.append(f"q_{name}_{pin.lower()}")
        vectors += [f"v({name}_{pin.lower()})" for pin in outputs]
    # ngspice refuses a command with too many words, so the data goes out in parts
    parts = [vectors[first:first + WRITTEN] for first in range(0, len(vectors), WRITTEN)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {number(STEP)} {number(stop)}", *lets,
              *[f"wrdata characterisation_{index}.txt {' '.join(part)}" for index, part in enumerate(parts)],
              ".endc", ".end"]
    return "\n".join(lines) + "\n", copies, stop, len(parts)


def level_of(volts, vdd, what):
    if volts < LOW * vdd:
        return 0
    if volts > HIGH * vdd:
        return 1
    raise PowerError(f"{what} is at {volts:.3f} V, between logic levels")


def characterise(ports, vdd, header, directory, needed, learned):
    """{cell: {(pin, rising, inputs, outputs): (energy, outputs after)}}, pin capacitances and leakage."""
    pin_order = read_cell_pins(CELL_SPICE)
    starts = start_levels(ports, pin_order, vdd, header, directory)
    deck, copies, stop, parts = characterisation_deck(ports, pin_order, vdd, header, needed, learned, starts)
    run_ngspice(deck, "characterisation", directory)
    columns = {}
    for index in range(parts):
        path = directory / f"characterisation_{index}.txt"
        try:
            names = path.read_text().split("\n", 1)[0].split()
            table = np.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise PowerError(f"{path} can't be read: {error}") from error
        if table.shape[1] != len(names) or names[0] != "time":
            raise PowerError(f"{path} is garbled")
        if abs(table[-1, 0] - stop) > 1e-12:
            raise PowerError("the characterisation run stopped early")
        columns.update({name.lower(): (table[:, 0], table[:, position]) for position, name in enumerate(names)})

    def at(name, moment):
        grid, values = columns[name]
        return float(np.interp(moment, grid, values))

    energies = defaultdict(lambda: defaultdict(list))
    charges = defaultdict(lambda: defaultdict(list))
    leakage = defaultdict(list)
    for copy in copies:
        name, cell = copy["name"], copy["cell"]
        inputs, outputs, _sequential = ports[cell]
        leak = -at(f"i(v{name}_supply)", 0.0)
        leakage[cell].append(leak)
        state = copy["start"]
        for slot, bit in enumerate(copy["flips"]):
            begin = SETTLE + slot * SLOT
            end = begin + SLOT
            levels_before = tuple(level_of(at(f"v({name}_{pin.lower()})", begin), vdd, f"{cell} {pin}")
                                  for pin in outputs)
            levels_after = tuple(level_of(at(f"v({name}_{pin.lower()})", end), vdd, f"{cell} {pin}")
                                 for pin in outputs)
            inputs_before = tuple((state >> index) & 1 for index in range(len(inputs)))
            rising = not inputs_before[bit]
            drawn = -(at(f"q_{name}_supply", end) - at(f"q_{name}_supply", begin))
            pin_charge = -(at(f"q_{name}_{inputs[bit].lower()}", end) - at(f"q_{name}_{inputs[bit].lower()}", begin))
            load = sum(after > before for before, after in zip(levels_before, levels_after)) * LOAD * vdd ** 2
            energy = drawn * vdd - load - leak * vdd * SLOT
            key = (inputs[bit], rising, inputs_before, levels_before)
            energies[cell][key].append((energy, levels_after))
            if rising:
                charges[cell][inputs[bit]].append(pin_charge)
            state ^= 1 << bit
    tables = {}
    for cell, entries in energies.items():
        tables[cell] = {key: (float(np.mean([energy for energy, _ in values])), values[-1][1])
                        for key, values in entries.items()}
    capacitance = {cell: {pin: float(np.mean(values)) / vdd for pin, values in pins.items()}
                   for cell, pins in charges.items()}
    return tables, capacitance, {cell: float(np.mean(values)) for cell, values in leakage.items()}


# ACTIVITY
def instance_steps(input_events, output_events, start, end):
    """Input steps of one instance inside (start, end) as (input index, input levels, output levels).

    Inputs that change in the same time step are taken one after the other in pin order, and the output levels
    of all but the first are left as None, for the table to fill in from the step before."""
    stamps_of = [[stamp for stamp, _ in events] for events in input_events + output_events]

    def level(position, events, moment, including):
        index = (bisect_right if including else bisect_left)(stamps_of[position], moment) - 1
        if index < 0 or events[index][1] not in ("0", "1"):
            raise PowerError(f"an unknown level at {moment * 1e9:.3f} ns")
        return int(events[index][1])

    count = len(input_events)
    moments = sorted({stamp for events in input_events for stamp, _ in events if start < stamp < end})
    found = []
    for moment in moments:
        levels = [level(index, events, moment, False) for index, events in enumerate(input_events)]
        after = [level(index, events, moment, True) for index, events in enumerate(input_events)]
        outputs = tuple(level(count + index, events, moment, False) for index, events in enumerate(output_events))
        for index in range(count):
            if after[index] != levels[index]:
                found.append((index, tuple(levels), outputs))
                outputs = None
                levels[index] = after[index]
    return found


def state_of(levels):
    return sum(level << position for position, level in enumerate(levels))


class Activity:
    """Input steps of every instance, rises of every net and the pins that each net drives, over the window."""

    def __init__(self, netlist, ports, changes):
        self.start, self.end = window_of(changes)
        nets = Nets()
        for first, second in netlist.aliases:
            nets.join(first, second)
        dumped = {}
        for (scope, bit), events in changes.items():
            if scope == SCOPE:
                dumped.setdefault(nets.find(bit), events)

        def events_of(bit):
            if nets.find(bit) not in dumped:
                raise PowerError(f"net {bit} is not in the VCD")
            return dumped[nets.find(bit)]

        self.instances = []
        self.fanout = defaultdict(list)
        for cell, name, pins in netlist.instances:
            inputs, outputs, _sequential = ports[cell]
            missing = [pin for pin in inputs if pin not in pins]
            if missing:
                raise PowerError(f"{name} leaves input {' '.join(missing)} open")
            for pin in inputs:
                self.fanout[nets.find(pins[pin])].append((cell, pin))
            # An instance with an open output is looked up by its input state alone.
            steps = instance_steps([events_of(pins[pin]) for pin in inputs],
                                   [events_of(pins[pin]) for pin in outputs if pin in pins], self.start, self.end)
            if any(pin not in pins for pin in outputs):
                steps = [(index, levels, None) for index, levels, _outputs in steps]
            self.instances.append((cell, name, steps))
        for name, direction in netlist.ports:
            if direction == "output":
                msb, lsb = netlist.widths.get(name, (0, 0))
                for index in range(min(msb, lsb), max(msb, lsb) + 1):
                    bit = name if name not in netlist.widths else f"{name}[{index}]"
                    self.fanout[nets.find(bit)].append(None)
        self.rises = {root: edges(events_of(root), self.start, self.end)[0] for root in self.fanout}

    def needed(self):
        """{cell: {(input index, input state, output levels)}} of the steps met."""
        steps = defaultdict(set)
        for cell, _name, found in self.instances:
            for index, levels, outputs in found:
                steps[cell].add((index, state_of(levels), outputs))
        return steps


# COMBINING
class Energy:
    """Window energy in parts, and how well the steps matched the characterised states."""

    def __init__(self, duration):
        self.duration = duration
        self.internal = 0.0
        self.net = 0.0
        self.leakage = 0.0
        self.matches = defaultdict(int)

    def current_ma(self, part, vdd):
        return 1e3 * part / self.duration / vdd

    def total(self):
        return self.internal + self.net + self.leakage


def lookup(table, pin, rising, inputs, outputs):
    """Internal energy of one input step and the outputs after it, from the nearest characterised state."""
    if outputs is not None and (pin, rising, inputs, outputs) in table:
        return table[(pin, rising, inputs, outputs)], "exact"
    near = [value for key, value in table.items() if key[:3] == (pin, rising, inputs)]
    if near:
        return (float(np.mean([value[0] for value in near])), near[0][1]), "inputs"
    near = [value for key, value in table.items() if key[:2] == (pin, rising)]
    if not near:
        raise PowerError(f"no characterised step of pin {pin}")
    return (float(np.mean([value[0] for value in near])), outputs), "pin"


def combine(activity, ports, tables, capacitance, leakage, vdd, wire, port_load):
    """Window energy of the internal steps, the net charging and the leakage."""
    result = Energy(activity.end - activity.start)
    for cell, _name, steps in activity.instances:
        inputs = ports[cell][0]
        outputs = None
        for index, levels, states in steps:
            (energy, outputs), match = lookup(tables[cell], inputs[index], levels[index] == 0, levels,
                                              outputs if states is None else states)
            result.internal += energy
            result.matches[match] += 1
        result.leakage += leakage[cell] * vdd * result.duration
    for root, pins in activity.fanout.items():
        if not activity.rises[root]:
            continue
        load = 0.0
        for pin in pins:
            if pin is None:
                load += port_load + wire
            elif pin[1] in capacitance.get(pin[0], {}):
                load += capacitance[pin[0]][pin[1]] + wire
            else:
                raise PowerError(f"no capacitance of {pin[0]} {pin[1]}, which net {root} drives")
        result.net += activity.rises[root] * load * vdd ** 2
    return result


# TIMING
def liberty_path():
    """The kit's Liberty nearest to the corner, for delays only."""
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    temperature = float(os.environ.get("SIGNOFF_TEMP", 27))
    supply = float(os.environ.get("SIGNOFF_VDD", 1.8))
    found = []
    for path in (CELL_LIBRARY / "lib").glob(f"sky130_fd_sc_hd__{process}_*.lib"):
        match = re.fullmatch(r"sky130_fd_sc_hd__\w\w_(n?)(\d+)C_(\d)v(\d\d)\.lib", path.name)
        if match:
            corner_temperature = -float(match[2]) if match[1] else float(match[2])
            corner_supply = float(f"{match[3]}.{match[4]}")
            found.append((abs(corner_supply - supply) * 100 + abs(corner_temperature - temperature) / 10, path))
    if not found:
        raise PowerError(f"no Liberty of process {process} in {CELL_LIBRARY / 'lib'}")
    return min(found)[1]


def numbers(text):
    return [float(value) for value in re.findall(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", text)]


def liberty_timing(path, cells):
    """{cell: (pin capacitances in F, clock pins, {output: [{table kind: (slews, loads, values)}]})}."""
    text = path.read_text()
    starts = [(match.start(), match[1]) for match in re.finditer(r'^\s*cell \("(\w+)"\)', text, re.M)]
    bodies = {name: text[start:(starts[index + 1][0] if index + 1 < len(starts) else len(text))]
              for index, (start, name) in enumerate(starts)}
    timing = {}
    for cell in cells:
        if cell not in bodies:
            raise PowerError(f"{cell} is not in {path}")
        body = bodies[cell]
        pins = [(match.start(), match[1]) for match in re.finditer(r'^\s*pin \("(\w+)"\)', body, re.M)]
        capacitance, clocks, arcs = {}, set(), {}
        for index, (start, pin) in enumerate(pins):
            block = body[start:(pins[index + 1][0] if index + 1 < len(pins) else len(body))]
            direction = re.search(r'direction : "(\w+)"', block)
            if direction and direction[1] == "input":
                capacitance[pin] = float(re.search(r"\bcapacitance : ([\d.eE+-]+)", block)[1]) * 1e-12
                if re.search(r'clock : "true"', block):
                    clocks.add(pin)
            elif direction and direction[1] == "output":
                arcs[pin] = []
                for group in block.split("timing ()")[1:]:
                    tables = {}
                    for match in re.finditer(r'(cell_rise|cell_fall|rise_transition|fall_transition) \("[^"]*"\) \{'
                                             r'\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);\s*values\((.*?)\);',
                                             group, re.S):
                        slews, loads, values = numbers(match[2]), numbers(match[3]), numbers(match[4])
                        if len(values) != len(slews) * len(loads):
                            raise PowerError(f"a {match[1]} table of {cell} is garbled")
                        tables[match[1]] = (np.array(slews) * 1e-9, np.array(loads) * 1e-12,
                                            np.array(values).reshape(len(slews), len(loads)) * 1e-9)
                    if tables:
                        arcs[pin].append(tables)
        timing[cell] = (capacitance, clocks, arcs)
    return timing


def extended(value, points, values):
    """Linear interpolation that carries on along the end segments."""
    if value <= points[0]:
        return values[0] + (values[1] - values[0]) * (value - points[0]) / (points[1] - points[0])
    if value >= points[-1]:
        return values[-1] + (values[-1] - values[-2]) * (value - points[-1]) / (points[-1] - points[-2])
    return float(np.interp(value, points, values))


def table_value(table, slew, load):
    slews, loads, values = table
    column = [extended(load, loads, row) for row in values]
    return max(extended(slew, slews, column), 0.0)


def arc_mean(arcs, kind, slew, load):
    found = [table_value(tables[kind], slew, load) for tables in arcs if kind in tables]
    return float(np.mean(found)) if found else None


def output_delays(netlist, ports, timing, nets, wire):
    """{net: (rise, fall)} of every cell output from the Liberty tables; nets that reach a clock pin get none,
    as from a balanced clock tree."""
    load = defaultdict(float)
    clock_nets = set()
    drivers = {}
    for cell, _name, pins in netlist.instances:
        capacitance, clocks, _arcs = timing[cell]
        inputs, outputs, _sequential = ports[cell]
        for pin in inputs:
            load[nets.find(pins[pin])] += capacitance[pin] + wire
            if pin in clocks:
                clock_nets.add(nets.find(pins[pin]))
        for pin in outputs:
            if pin in pins:
                drivers[nets.find(pins[pin])] = (cell, pin, pins)
    slew = defaultdict(lambda: EDGE * 0.8)
    for root, (cell, pin, _pins) in drivers.items():
        found = [arc_mean(timing[cell][2][pin], kind, EDGE * 0.8, load[root])
                 for kind in ("rise_transition", "fall_transition")]
        found = [value for value in found if value is not None]
        if found:
            slew[root] = float(np.mean(found))
    delays = {}
    for root, (cell, pin, pins) in drivers.items():
        inputs = ports[cell][0]
        input_slew = float(np.mean([slew[nets.find(pins[name])] for name in inputs])) if inputs else EDGE * 0.8
        rise = arc_mean(timing[cell][2][pin], "cell_rise", input_slew, load[root])
        fall = arc_mean(timing[cell][2][pin], "cell_fall", input_slew, load[root])
        if root in clock_nets or rise is None and fall is None:
            delays[root] = (0.0, 0.0)
        else:
            delays[root] = (fall if rise is None else rise, rise if fall is None else fall)
    return delays


def longest_path(netlist, ports, timing, nets, delays):
    """The latest arrival at a data pin of a cell with state, from a launching edge at zero."""
    drivers = {}
    for cell, _name, pins in netlist.instances:
        for pin in ports[cell][1]:
            if pin in pins:
                drivers[nets.find(pins[pin])] = (cell, pins)
    arrival = {}
    for root in drivers:
        stack = [root]
        while stack:
            current = stack[-1]
            if current in arrival:
                stack.pop()
                continue
            cell, pins = drivers[current]
            sources = [] if ports[cell][2] else [nets.find(pins[pin]) for pin in ports[cell][0]]
            waiting = [source for source in sources if source in drivers and source not in arrival]
            if waiting:
                stack += waiting
                continue
            arrival[current] = max(delays[current]) + max([arrival.get(source, 0.0) for source in sources],
                                                           default=0.0)
            stack.pop()
    ends = [arrival.get(nets.find(pins[pin]), 0.0) for cell, _name, pins in netlist.instances if ports[cell][2]
            for pin in ports[cell][0] if pin not in timing[cell][1]]
    return max(ends, default=0.0)


def delayed_netlist(netlist, ports, timing, wire):
    """The netlist as Verilog with each cell's output behind an inertial delay, and the scale on the delays.

    The synthesised netlist need not meet the clock with these delays, so they are scaled down until the longest
    path fits 90 % of the period: the activity is that of a working design, with the ratios of its delays kept."""
    nets = Nets()
    for first, second in netlist.aliases:
        nets.join(first, second)
    delays = output_delays(netlist, ports, timing, nets, wire)
    longest = longest_path(netlist, ports, timing, nets, delays)
    scale = min(1.0, 0.9 * PERIOD / longest) if longest > 0 else 1.0

    def name_of(bit):
        if bit.startswith("'"):
            return f"1'b{bit[1]}"
        root = nets.find(bit)
        return root if PORT_BIT.fullmatch(root) else f"\\{root} "

    lines = ["`timescale 1ns/1ps", f"module channel_logic ({', '.join(name for name, _width, _direction in PORTS)});"]
    lines += [f"  {direction} {f'[{width - 1}:0] ' if width > 1 else ''}{name};" for name, width, direction in PORTS]
    roots = sorted({nets.find(bit) for _cell, _name, pins in netlist.instances for bit in pins.values()
                    if not bit.startswith("'")})
    lines += [f"  wire {name_of(root)};" for root in roots if not PORT_BIT.fullmatch(root)]
    for cell, name, pins in netlist.instances:
        connections = [f".{pin}({name_of(pins[pin])})" for pin in ports[cell][0] if pin in pins]
        for pin in ports[cell][1]:
            if pin in pins:
                root = nets.find(pins[pin])
                driven = f"\\{root}$cell "
                rise, fall = (scale * value * 1e9 for value in delays[root])
                lines += [f"  wire {driven};", f"  assign #({rise:.4f}, {fall:.4f}) {name_of(pins[pin])} = {driven};"]
                connections.append(f".{pin}({driven})")
        lines.append(f"  {cell} \\{name} ({', '.join(connections)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n", longest, scale


# The logic's top-level ports, as the synthesised netlist names them.
PORTS = [("clk", 1, "input"), ("rst_n", 1, "input"), ("stopped", 1, "input"), ("line_ready", 1, "input"),
         ("comp", 16, "input"), ("span", 12, "input"), ("arm", 1, "output"), ("hold", 1, "output"),
         ("cal", 1, "output"), ("ramp_low", 1, "output"), ("ramp_ref", 1, "output"), ("ref_on", 1, "output"),
         ("ref_low", 1, "output"), ("trim", 5, "output"), ("code", 8, "output"), ("cell_index", 4, "output"),
         ("valid", 1, "output"), ("cal_done", 1, "output"), ("cal_fail", 1, "output")]
PORT_BIT = re.compile("|".join(rf"{name}\[\d+\]" if width > 1 else name for name, width, _direction in PORTS))


# RUNS
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


def run_ngspice(deck, name, directory):
    path = directory / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    if result.returncode != 0 or ERROR.search(log):
        raise PowerError(f"ngspice failed on {name}: see {directory / name}.log")
    return log


def switching(directory, bias_wait, netlist, ports, wire, counts=None):
    """Gate-level run of the synthesised netlist on the kit's cell models and Liberty delays, with its VCD."""
    cells = sorted({cell for cell, _name, _pins in netlist.instances})
    delayed = directory / "channel_logic_delayed.v"
    text, longest, scale = delayed_netlist(netlist, ports, liberty_timing(liberty_path(), cells), wire)
    delayed.write_text(text)
    print(f"logic_longest_path_ns = {longest * 1e9:.2f}")
    print(f"logic_delay_scale = {scale:.3f}")
    program = directory / "logic_power.vvp"
    vcd = directory / "logic_power.vcd"
    vcd.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY={FLOP_DELAY}", "-o", str(program),
                               str(CELL_MODELS / "primitives.v"), str(CELL_MODELS / "sky130_fd_sc_hd.v"),
                               str(delayed), str(TESTBENCH)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise PowerError(f"iverilog failed: {compiled.stderr.strip()}")
    arguments = ["vvp", "-n", str(program), f"+vcd={vcd}"]
    arguments += ["+bias"] * bias_wait + [f"+counts={counts}"] * bool(counts)
    run = subprocess.run(arguments, cwd=directory, capture_output=True, text=True)
    (directory / "logic_power_vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise PowerError(f"the gate-level run failed: see {directory / 'logic_power_vvp.log'}")
    return read_vcd(vcd)


def logic_current_ma(vdd, directory, bias_wait=False, wire=WIRE_PER_FANOUT, loaded_ports=True, counts=None):
    """Average supply current of the synthesised logic over the window, in mA, with its parts printed."""
    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise PowerError("SIGNOFF_HEADER is not set")
    if not NETLIST.exists():
        raise PowerError(f"{NETLIST} is missing: run make build/logic/channel_logic.v")
    netlist = Parser(tokenize(NETLIST.read_text())).parse()
    cells = sorted({cell for cell, _name, _pins in netlist.instances} | {PORT_LOAD[0]})
    ports = cell_ports(cells)
    changes = switching(directory, bias_wait, netlist, ports, wire, counts)
    activity = Activity(netlist, ports, changes)
    shortest = MINIMUM_COUNTS if counts is None else min(counts, MINIMUM_COUNTS)
    if not bias_wait and activity.end - activity.start < (shortest - 0.5) * PERIOD:
        raise PowerError(f"the window holds {(activity.end - activity.start) / PERIOD:.0f} counts, "
                         f"fewer than {shortest}")
    needed = activity.needed()
    needed[PORT_LOAD[0]].add((ports[PORT_LOAD[0]][0].index(PORT_LOAD[1]), 0, None))
    tables, capacitance, leakage = characterise(ports, vdd, header, directory, needed,
                                                model_transitions(ports, directory))
    port_load = capacitance[PORT_LOAD[0]][PORT_LOAD[1]] if loaded_ports else 0.0
    energy = combine(activity, ports, tables, capacitance, leakage, vdd, wire, port_load)
    matched = sum(energy.matches.values())
    print(f"logic_internal_ma = {energy.current_ma(energy.internal, vdd):.4f}")
    print(f"logic_net_ma = {energy.current_ma(energy.net, vdd):.4f}")
    print(f"logic_leakage_ma = {energy.current_ma(energy.leakage, vdd):.6f}")
    print(f"logic_counts = {energy.duration / PERIOD:.0f}")
    print(f"logic_exact_state_pct = {100 * energy.matches['exact'] / max(matched, 1):.1f}")
    return energy.current_ma(energy.total(), vdd)


def main():
    parser = argparse.ArgumentParser(description="supply current of the synthesised logic")
    parser.add_argument("directory")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", 1.8)))
    parser.add_argument("--bias-wait", action="store_true", help="the first 60 counts after reset instead")
    parser.add_argument("--bare", action="store_true", help="no wire estimate and no port loads")
    parser.add_argument("--counts", type=int, help="a shorter conversion window, in counts")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    args = parser.parse_args()
    globals()["NETLIST"] = args.netlist.resolve()
    begin = time.time()
    current = logic_current_ma(args.vdd, args.directory, args.bias_wait,
                               0.0 if args.bare else WIRE_PER_FANOUT, not args.bare, args.counts)
    print(f"logic_current_ma = {current:.4f}")
    print(f"logic_seconds = {time.time() - begin:.0f}")


if __name__ == "__main__":
    main()
