#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

SUBCKT = "sequencer_cells"
PORTS = ("clk", "en", "bias_en", "ready")
OUTPUTS = ("bias_en", "ready")
DRIVER = "sky130_fd_sc_hd__buf_2"
RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][\w$]*)|(\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+)|([()\[\],;.=:{}]))")


class NetlistError(ValueError):
    pass


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    return library / "spice" / "sky130_fd_sc_hd.spice", library / "verilog" / "sky130_fd_sc_hd__blackbox.v"


def read_subcircuits(text):
    """Port order of every .subckt in a SPICE library."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return ports


def read_outputs(text):
    """Output pins of every module in the kit's blackbox Verilog."""
    outputs = {}
    for match in re.finditer(r"^module\s+(\S+)\s*\((.*?)^endmodule", text, re.M | re.S):
        outputs[match[1]] = set(re.findall(r"^\s*output\s+(\w+)\s*;", match[2], re.M))
    return outputs


def strip_comments(text):
    """Blank comments and attributes, keeping line breaks for the line numbers."""
    def blank(match):
        return re.sub(r"[^\n]", " ", match[0])
    return re.sub(r"/\*.*?\*/|\(\*.*?\*\)|//[^\n]*", blank, text, flags=re.S)


def tokenize(text):
    text = strip_comments(text)
    tokens = []
    position = 0
    line = 1
    while True:
        match = TOKEN.match(text, position)
        if not match:
            rest = text[position:]
            if rest.strip():
                line += rest[:len(rest) - len(rest.lstrip())].count("\n")
                raise NetlistError(f"line {line}: cannot read {rest.split()[0]!r}")
            return tokens
        start = match.start(match.lastindex)
        line += text.count("\n", position, start)
        tokens.append((match[match.lastindex], line))
        position = match.end()


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index][0] if self.index < len(self.tokens) else None

    def line(self):
        return self.tokens[min(self.index, len(self.tokens) - 1)][1] if self.tokens else 0

    def take(self, expected=None):
        token = self.peek()
        if token is None or (expected is not None and token != expected):
            raise NetlistError(f"line {self.line()}: expected {expected or 'more text'}, found {token!r}")
        self.index += 1
        return token

    def name(self):
        line = self.line()
        token = self.take()
        if token.startswith("\\"):
            return token[1:]
        if not re.fullmatch(r"[A-Za-z_][\w$]*", token):
            raise NetlistError(f"line {line}: expected a name, found {token!r}")
        return token


def parse_netlist(text):
    """Ports, instances and assignments of the one module in a gate-level netlist."""
    parser = Parser(tokenize(text))
    parser.take("module")
    module = parser.name()
    parser.take("(")
    ports = [parser.name()]
    while parser.peek() == ",":
        parser.take(",")
        ports.append(parser.name())
    parser.take(")")
    parser.take(";")

    directions = {}
    instances = []
    aliases = []
    while parser.peek() != "endmodule":
        keyword = parser.peek()
        if keyword in ("input", "output", "inout", "wire"):
            parser.take()
            if parser.peek() == "[":
                raise NetlistError(f"line {parser.line()}: buses are not expected in a flat kit-cell netlist")
            names = [parser.name()]
            while parser.peek() == ",":
                parser.take(",")
                names.append(parser.name())
            parser.take(";")
            if keyword != "wire":
                directions.update((name, keyword) for name in names)
        elif keyword == "assign":
            parser.take()
            left = parser.name()
            parser.take("=")
            right = parser.name()
            parser.take(";")
            aliases.append((left, right))
        elif keyword is None:
            raise NetlistError("the netlist ends before endmodule")
        else:
            cell = parser.name()
            instance = parser.name()
            parser.take("(")
            pins = {}
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.name()
                parser.take("(")
                if pin in pins:
                    raise NetlistError(f"line {parser.line()}: pin {pin} of {instance} is connected twice")
                if parser.peek() != ")":
                    pins[pin] = parser.name()
                parser.take(")")
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            instances.append((cell, instance, pins))
    parser.take("endmodule")
    if parser.peek() is not None:
        raise NetlistError(f"line {parser.line()}: text after endmodule")
    return module, ports, directions, instances, aliases


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(netlist, subcircuits, outputs, source="the netlist"):
    module, ports, directions, instances, aliases = parse_netlist(netlist)
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"module {module} has ports {ports}, expected {list(PORTS)}")
    for port in PORTS:
        expected = "output" if port in OUTPUTS else "input"
        if directions.get(port) != expected:
            raise NetlistError(f"port {port} is not declared as an {expected}")

    # one spice name for each net, assigned nets merged
    root = {}

    def find(net):
        while root.get(net, net) != net:
            net = root[net]
        return net

    for left, right in aliases:
        root[find(left)] = find(right)

    if len({find(port) for port in PORTS}) != len(PORTS):
        raise NetlistError("two ports of the module are assigned to each other")
    names = {}
    for port in PORTS:
        names[find(port)] = f"{port}_a" if port in OUTPUTS else port

    def node(net):
        net = find(net)
        if net not in names:
            names[net] = spice_name(net)
        return names[net]

    lines = [f"* {SUBCKT}: kit cells of {source}, written by scripts/verilog_to_spice.py",
             f".subckt {SUBCKT} {' '.join(PORTS)} vdd vss"]
    labels = {f"x{port}_driver" for port in OUTPUTS}
    for cell, instance, pins in instances:
        if cell not in subcircuits:
            raise NetlistError(f"instance {instance}: {cell} is not a kit cell")
        order = subcircuits[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"instance {instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in order:
            if pin in RAILS:
                nodes.append(RAILS[pin])
            elif pin in pins:
                nodes.append(node(pins[pin]))
            elif pin in outputs.get(cell, ()):
                names[instance, pin] = spice_name(f"{instance}_{pin}")
                nodes.append(names[instance, pin])
            else:
                raise NetlistError(f"instance {instance}: input {pin} of {cell} is not connected")
        label = "x" + spice_name(instance)
        if label in labels:
            raise NetlistError(f"instance {instance}: {label} is already taken")
        labels.add(label)
        lines.append(f"{label} {' '.join(nodes)} {cell}")

    taken = {"vdd": "the supply", "vss": "the ground", **{port: "its driver" for port in OUTPUTS}}
    for net, name in names.items():
        if name in taken and taken[name] != net:
            raise NetlistError(f"nets {taken[name]} and {net} both become {name}")
        taken[name] = net

    lines.append("")
    lines.append("* output drivers")
    for port in OUTPUTS:
        lines.append(f"x{port}_driver {port}_a vss vss vdd vdd {port} {DRIVER}")
    lines.append(f".ends {SUBCKT}")
    return "\n".join(lines) + "\n", len(instances)


def main(argv=None):
    arguments = argparse.ArgumentParser(description="Write the sequencer's kit-cell netlist as a SPICE subcircuit.")
    arguments.add_argument("netlist", type=Path)
    arguments.add_argument("output", type=Path)
    options = arguments.parse_args(argv)
    try:
        spice, verilog = kit_paths()
        deck, count = convert(options.netlist.read_text(), read_subcircuits(spice.read_text()),
                              read_outputs(verilog.read_text()), source=options.netlist.name)
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(deck)
    print(f"{options.output}: {count} kit cells and {len(OUTPUTS)} output drivers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
