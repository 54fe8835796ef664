#!/usr/bin/env python3
"""Write the synthesised gate-level Verilog netlist as a SPICE subcircuit on the kit's standard cells."""

import argparse
import re
import sys

SUBCKT_NAME = "channel_logic_cells"
SUPPLY_PINS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


def read_cell_pins(path):
    """Pin order of every .subckt in the kit's cell file, continuation lines included."""
    pins = {}
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise ValueError(f"no .subckt found in {path}")
    return pins


# VERILOG NETLIST
TOKEN = re.compile(r"\\\S+|\d+'[bB][01xXzZ]+|[A-Za-z_$][A-Za-z0-9_$]*|\d+|\S")


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


class Netlist:
    def __init__(self):
        self.module = None
        self.ports = []            # (name, direction)
        self.widths = {}           # name -> (msb, lsb)
        self.instances = []        # (cell, name, {pin: bit})
        self.aliases = []          # (bit, bit)


def bit_name(name, index):
    return name if index is None else f"{name}[{index}]"


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0
        self.netlist = Netlist()

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise ValueError("unexpected end of netlist")
        if expected is not None and token != expected:
            raise ValueError(f"expected '{expected}', found '{token}'")
        self.position += 1
        return token

    def identifier(self):
        token = self.take()
        return token[1:] if token.startswith("\\") else token

    def number(self):
        return int(self.take())

    def range(self):
        self.take("[")
        msb = self.number()
        self.take(":")
        lsb = self.number()
        self.take("]")
        return msb, lsb

    def bits_of(self, name, msb, lsb):
        step = -1 if msb >= lsb else 1
        return [bit_name(name, index) for index in range(msb, lsb + step, step)]

    def expression(self):
        """One side of an assign or a pin connection, as a list of bits from the most significant."""
        token = self.peek()
        if token == "{":
            self.take("{")
            bits = []
            while True:
                bits += self.expression()
                if self.peek() == ",":
                    self.take(",")
                    continue
                self.take("}")
                return bits
        if re.fullmatch(r"\d+'[bB][01xXzZ]+", token):
            self.take()
            digits = token.split("'")[1][1:]
            return [f"'{digit.lower()}" for digit in digits]
        name = self.identifier()
        if self.peek() == "[":
            self.take("[")
            first = self.number()
            if self.peek() == ":":
                self.take(":")
                second = self.number()
                self.take("]")
                return self.bits_of(name, first, second)
            self.take("]")
            return [bit_name(name, first)]
        if name in self.netlist.widths:
            msb, lsb = self.netlist.widths[name]
            return self.bits_of(name, msb, lsb)
        return [name]

    def declaration(self, kind):
        width = self.range() if self.peek() == "[" else None
        while True:
            name = self.identifier()
            if width is not None:
                self.netlist.widths[name] = width
            if kind in ("input", "output", "inout") and name not in dict(self.netlist.ports):
                self.netlist.ports.append((name, kind))
            if self.peek() == ",":
                self.take(",")
                continue
            self.take(";")
            return

    def instance(self, cell):
        name = self.identifier()
        self.take("(")
        pins = {}
        while self.peek() != ")":
            self.take(".")
            pin = self.identifier()
            self.take("(")
            bits = [] if self.peek() == ")" else self.expression()
            self.take(")")
            if len(bits) > 1:
                raise ValueError(f"pin {pin} of {name} connects {len(bits)} bits")
            if bits:
                pins[pin] = bits[0]
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        self.netlist.instances.append((cell, name, pins))

    def parse(self):
        while self.peek() is not None:
            token = self.take()
            if token == "module":
                if self.netlist.module is not None:
                    raise ValueError("more than one module in the netlist")
                self.netlist.module = self.identifier()
                if self.peek() == "(":
                    while self.take() != ")":
                        pass
                self.take(";")
            elif token in ("input", "output", "inout", "wire"):
                self.declaration(token)
            elif token == "assign":
                left = self.expression()
                self.take("=")
                right = self.expression()
                self.take(";")
                if len(left) != len(right):
                    raise ValueError(f"assign of {len(right)} bits to {len(left)} bits")
                self.netlist.aliases += list(zip(left, right))
            elif token == "endmodule":
                continue
            else:
                self.instance(token if not token.startswith("\\") else token[1:])
        if self.netlist.module is None:
            raise ValueError("no module in the netlist")
        return self.netlist


# NET NAMES
class Nets:
    """Union of aliased bits; a port bit names its whole group."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        root_first, root_second = self.find(first), self.find(second)
        if root_first != root_second:
            self.parent[root_second] = root_first


def spice_name(bit):
    name = re.sub(r"\[(\d+)\]$", r"_\1", bit)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(netlist, cell_pins, source_name):
    nets = Nets()
    port_bits = []
    for name, _direction in netlist.ports:
        if name in netlist.widths:
            msb, lsb = netlist.widths[name]
            low, high = min(msb, lsb), max(msb, lsb)
            port_bits += [bit_name(name, index) for index in range(low, high + 1)]
        else:
            port_bits.append(name)
    for first, second in netlist.aliases:
        if first.startswith("'") or second.startswith("'"):
            raise ValueError(f"constant in assign ({first} = {second}); map constants to tie cells")
        nets.join(first, second)

    node = {}
    for bit in port_bits:
        root = nets.find(bit)
        if root in node:
            raise ValueError(f"ports {node[root]} and {spice_name(bit)} are shorted in the netlist")
        node[root] = spice_name(bit)
    taken = set(node.values()) | set(SUPPLY_PINS.values())

    def node_of(bit):
        if bit.startswith("'"):
            raise ValueError(f"constant {bit} on a cell pin; map constants to tie cells")
        root = nets.find(bit)
        if root not in node:
            name = spice_name(root)
            candidate, suffix = name, 1
            while candidate in taken:
                candidate, suffix = f"{name}_{suffix}", suffix + 1
            taken.add(candidate)
            node[root] = candidate
        return node[root]

    header = [spice_name(bit) for bit in port_bits] + ["VPWR", "VGND"]
    lines = [f"* Generated by tools/netlist_to_spice.py from {source_name}; do not edit",
             f".subckt {SUBCKT_NAME} " + " ".join(header[:8])]
    lines += ["+ " + " ".join(header[start:start + 8]) for start in range(8, len(header), 8)]
    counts = {}
    for cell, name, pins in netlist.instances:
        if cell not in cell_pins:
            raise ValueError(f"cell {cell} of instance {name} is not in the cell file")
        unknown = set(pins) - set(cell_pins[cell])
        if unknown:
            raise ValueError(f"instance {name} connects pins {sorted(unknown)} that {cell} lacks")
        instance = "x" + spice_name(name)
        connections = []
        for pin in cell_pins[cell]:
            if pin in SUPPLY_PINS:
                connections.append(SUPPLY_PINS[pin])
            elif pin in pins:
                connections.append(node_of(pins[pin]))
            else:
                connections.append(f"{instance}_{pin}_open")
        lines.append(f"{instance} " + " ".join(connections) + f" {cell}")
        counts[cell] = counts.get(cell, 0) + 1
    lines.append(f".ends {SUBCKT_NAME}")
    return "\n".join(lines) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog from Yosys")
    parser.add_argument("cells", help="the kit's cell SPICE file")
    parser.add_argument("output", help="SPICE file to write")
    args = parser.parse_args(argv)

    with open(args.netlist) as handle:
        netlist = Parser(tokenize(handle.read())).parse()
    text, counts = convert(netlist, read_cell_pins(args.cells), args.netlist)
    with open(args.output, "w") as handle:
        handle.write(text)
    flops = sum(count for cell, count in counts.items() if re.search(r"__(df|sdf|edf)", cell))
    print(f"{args.output}: {sum(counts.values())} cells, {flops} flip-flops")
    return 0


if __name__ == "__main__":
    sys.exit(main())
