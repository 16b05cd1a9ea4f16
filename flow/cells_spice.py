#!/usr/bin/env python3
import argparse
import os
import re
import sys

SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
CONSTANTS = {"0": "vss", "1": "vdd"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "COUT", "SUM", "HI", "LO", "GCLK", "Z"}

# Cells with no function in a transistor run: well taps, fill and decap. Tie cells are
# dropped too, and their outputs are joined to the rails.
DROPPED = re.compile(r"sky130_fd_sc_hd__(tapvpwrvgnd|tap|fill|decap)_\d+$")
TIE = "sky130_fd_sc_hd__conb_1"

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d*'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|\S")


class NetlistError(Exception):
    pass


def read_pin_orders(path):
    """Pin order of every .subckt in a SPICE library, joining continuation lines."""
    if not os.path.isfile(path):
        raise NetlistError(f"cell library {path} not found")
    orders = {}
    lines = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            orders[words[1]] = [word for word in words[2:] if "=" not in word]
    if not orders:
        raise NetlistError(f"no .subckt in cell library {path}")
    return orders


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []        # header order
        self.directions = {}   # port name to input or output
        self.widths = {}       # name to (msb, lsb) for buses
        self.instances = []    # (cell, name, {pin: bit})
        self.assigns = []      # (bit, bit)


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise NetlistError("netlist ends early" + (f", '{expected}' expected" if expected else ""))
        if expected is not None and token != expected:
            raise NetlistError(f"'{expected}' expected, found '{token}'")
        self.position += 1
        return token

    def module(self):
        while self.peek() not in (None, "module"):
            self.take()
        if self.peek() is None:
            raise NetlistError("no module in netlist")
        self.take("module")
        module = Module(self.take())
        if self.peek() == "(":
            self.take("(")
            while self.peek() != ")":
                token = self.take()
                if token != ",":
                    module.ports.append(name_of(token))
            self.take(")")
        self.take(";")
        while True:
            token = self.take()
            if token == "endmodule":
                return module
            if token in ("input", "output", "wire", "inout"):
                self.declaration(module, token)
            elif token == "assign":
                left = self.expression(module)
                self.take("=")
                right = self.expression(module)
                self.take(";")
                if len(left) != len(right):
                    raise NetlistError(f"assign of {len(right)} bits to {len(left)} bits")
                module.assigns.extend(zip(left, right))
            else:
                self.instance(module, token)

    def declaration(self, module, kind):
        width = None
        if self.peek() == "[":
            self.take("[")
            msb = int(self.take())
            self.take(":")
            lsb = int(self.take())
            self.take("]")
            width = (msb, lsb)
        while True:
            name = name_of(self.take())
            if width:
                module.widths[name] = width
            if kind in ("input", "output", "inout"):
                module.directions[name] = kind
            token = self.take()
            if token == ";":
                return
            if token != ",":
                raise NetlistError(f"',' or ';' expected in declaration, found '{token}'")

    def instance(self, module, cell):
        name = name_of(self.take())
        self.take("(")
        pins = {}
        while self.peek() != ")":
            self.take(".")
            pin = self.take()
            self.take("(")
            bits = [] if self.peek() == ")" else self.expression(module)
            self.take(")")
            if len(bits) > 1:
                raise NetlistError(f"{name}.{pin} is connected to {len(bits)} bits")
            if bits:
                pins[pin] = bits[0]
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        module.instances.append((cell, name, pins))

    def expression(self, module):
        """The bits of an expression, most significant first."""
        token = self.take()
        if token == "{":
            bits = []
            while True:
                bits.extend(self.expression(module))
                token = self.take()
                if token == "}":
                    return bits
                if token != ",":
                    raise NetlistError(f"',' or '}}' expected in concatenation, found '{token}'")
        if "'" in token:
            size, value = token.split("'")
            digits = value[1:].replace("_", "")
            if value[0] not in "bB" or any(digit not in "01" for digit in digits):
                raise NetlistError(f"constant {token} is not a plain binary 0 or 1")
            digits = digits.rjust(int(size or len(digits)), "0")
            return [("const", digit) for digit in digits]
        name = name_of(token)
        if not re.match(r"[A-Za-z_\\]", token):
            raise NetlistError(f"net name expected, found '{token}'")
        if self.peek() == "[":
            self.take("[")
            high = int(self.take())
            low = high
            if self.peek() == ":":
                self.take(":")
                low = int(self.take())
            self.take("]")
            step = -1 if high >= low else 1
            return [(name, index) for index in range(high, low + step, step)]
        if name in module.widths:
            msb, lsb = module.widths[name]
            step = -1 if msb >= lsb else 1
            return [(name, index) for index in range(msb, lsb + step, step)]
        return [(name, None)]


def name_of(token):
    return token[1:] if token.startswith("\\") else token


def spice_name(bit):
    name, index = bit
    text = name if index is None else f"{name}{index}"
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def port_bits(module, name):
    if name in module.widths:
        msb, lsb = module.widths[name]
        return [(name, index) for index in range(min(msb, lsb), max(msb, lsb) + 1)]
    return [(name, None)]


def convert(netlist_text, pin_orders, subcircuit, port_order=None, command=""):
    module = Parser(tokenize(netlist_text)).module()
    ports = port_order or module.ports
    unknown = [port for port in ports if port not in module.directions]
    missing = [port for port in module.directions if port not in ports]
    if unknown or missing:
        raise NetlistError(f"port order {ports} does not match the module's ports {sorted(module.directions)}")

    # NETS
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    port_set = {bit for port in ports for bit in port_bits(module, port)}
    rails = {("const", "0"), ("const", "1")}

    def rank(bit):
        return 0 if bit in rails else 1 if bit in port_set else 2

    def join(first, second):
        first, second = find(first), find(second)
        if first == second:
            return
        if rank(first) < 2 and rank(second) < 2:
            raise NetlistError(f"{spice_name(first)} and {spice_name(second)} are joined, "
                               "which a subcircuit can't express")
        if rank(second) < rank(first):
            first, second = second, first
        parent[second] = first

    for left, right in module.assigns:
        join(left, right)

    # INSTANCES
    kept = []
    dropped = {}
    for cell, name, pins in module.instances:
        if DROPPED.match(cell):
            dropped[cell] = dropped.get(cell, 0) + 1
            continue
        if cell == TIE:
            dropped[cell] = dropped.get(cell, 0) + 1
            if "HI" in pins:
                join(("const", "1"), pins["HI"])
            if "LO" in pins:
                join(("const", "0"), pins["LO"])
            continue
        if cell not in pin_orders:
            raise NetlistError(f"cell {cell} of instance {name} is not in the SPICE library")
        kept.append((cell, name, pins))

    def net(bit):
        root = find(bit)
        return CONSTANTS[root[1]] if root[0] == "const" else spice_name(root)

    lines = []
    used_names = set()
    for cell, name, pins in kept:
        order = pin_orders[cell]
        extra = sorted(set(pins) - set(order))
        if extra:
            raise NetlistError(f"instance {name} connects {', '.join(extra)}, which {cell} does not have")
        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in pins:
                nodes.append(net(pins[pin]))
            elif pin in OUTPUT_PINS:
                # an open output, such as that of a clock tree's dummy load
                nodes.append(spice_name((f"open_{name}_{pin}", None)))
            else:
                raise NetlistError(f"pin {pin} of instance {name} ({cell}) is not connected")
        instance = "X" + spice_name((name, None))
        if instance in used_names:
            raise NetlistError(f"two instances are both named {instance} in SPICE")
        used_names.add(instance)
        lines.append(" ".join([instance] + nodes + [cell]))

    # OUTPUT
    header = [spice_name(bit) for port in ports for bit in port_bits(module, port)] + ["vdd", "vss"]
    summary = ", ".join(f"{count} {cell}" for cell, count in sorted(dropped.items())) or "none"
    text = [f"* Generated by {command or 'flow/cells_spice.py'}",
            f"* Dropped: {summary}",
            wrap(f".subckt {subcircuit} " + " ".join(header))]
    text += [wrap(line) for line in lines]
    text.append(f".ends {subcircuit}")
    return "\n".join(text) + "\n", len(lines), dropped


def wrap(line, width=100):
    words = line.split()
    rows = [words[0]]
    for word in words[1:]:
        if len(rows[-1]) + 1 + len(word) > width:
            rows.append("+ " + word)
        else:
            rows[-1] += " " + word
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a gate-level netlist of sky130_fd_sc_hd cells as a SPICE subcircuit.")
    parser.add_argument("netlist", help="gate-level Verilog netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--name", default="outskew_encoder_cells", help="subcircuit name")
    parser.add_argument("--ports", default="clk rst_n therm code",
                        help="ports in subcircuit order; a bus expands from bit 0 up")
    parser.add_argument("--library", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    arguments = parser.parse_args(argv)

    command = "python3 flow/cells_spice.py " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        if not os.path.isfile(arguments.netlist):
            raise NetlistError(f"netlist {arguments.netlist} not found")
        with open(arguments.netlist) as handle:
            text, count, dropped = convert(handle.read(), read_pin_orders(arguments.library),
                                           arguments.name, arguments.ports.split(), command)
    except NetlistError as error:
        print(f"cells_spice: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(text)
    print(f"cells = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
