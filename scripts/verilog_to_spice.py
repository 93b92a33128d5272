#!/usr/bin/env python3
# Gate netlist to SPICE

import argparse
import re
import shlex
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}

# The tie cell often has only one of its outputs used, and Yosys then leaves the
# other pin out of the instance. Such a pin is given its own open net instead of
# being reported as missing.
TIE_CELL = re.compile(r"__conb_\d+$")
TIE_OUTPUTS = {"HI", "LO"}

SPICE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*$")

TOKEN = re.compile(
    r"(?P<space>\s+)"
    r"|(?P<escaped>\\\S+)"
    r"|(?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)"
    r"|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)"
    r"|(?P<symbol>[()\[\]{}:;,.=#])"
)


class ConversionError(Exception):
    pass


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line


class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.nets = {}
        self.instances = []


# read kit cells

def read_kit(path):
    text = read_text(path, "kit SPICE")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise ConversionError(f"{path}: .subckt line without a cell name")
        pins = [word for word in words[2:] if "=" not in word]
        cells[words[1]] = pins

    if not cells:
        raise ConversionError(f"{path}: no .subckt found, not a cell library")
    return cells


# parse gate netlist

def read_text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ConversionError(f"{what} file not found: {path}") from None
    except OSError as error:
        raise ConversionError(f"cannot read {what} file {path}: {error.strerror}") from None


def tokenize(text, path):
    # Blank out comments and attributes but keep their newlines for line numbers.
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))

    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)|//[^\n]*", blank, text, flags=re.S)

    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ConversionError(f"{path}:{line}: garbled netlist near {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind != "space":
            tokens.append(Token(kind, match.group(0), line))
        line += match.group(0).count("\n")
        position = match.end()
    tokens.append(Token("end", "", line))
    return tokens


class NetlistParser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.index = 0
        self.path = path

    def peek(self):
        return self.tokens[self.index]

    def take(self):
        token = self.tokens[self.index]
        if token.kind != "end":
            self.index += 1
        return token

    def fail(self, message, token=None):
        token = token or self.peek()
        raise ConversionError(f"{self.path}:{token.line}: {message}")

    def expect(self, text):
        token = self.take()
        if token.text != text:
            found = token.text or "end of file"
            self.fail(f"garbled netlist, expected {text!r} but found {found!r}", token)
        return token

    def identifier(self):
        token = self.take()
        if token.kind == "name":
            return token.text
        if token.kind == "escaped":
            return token.text[1:]
        found = token.text or "end of file"
        self.fail(f"garbled netlist, expected a name but found {found!r}", token)

    def integer(self):
        token = self.take()
        if token.kind != "number" or not token.text.isdigit():
            self.fail(f"garbled netlist, expected an index but found {token.text!r}", token)
        return int(token.text)

    def parse(self):
        self.expect("module")
        module = Module(self.identifier())

        # read header ports
        self.expect("(")
        if self.peek().text != ")":
            while True:
                if self.peek().text in ("input", "output", "inout"):
                    self.fail("ANSI-style port declarations are not supported")
                module.port_order.append(self.identifier())
                if self.peek().text != ",":
                    break
                self.take()
        self.expect(")")
        self.expect(";")

        # read body statements
        while True:
            token = self.peek()
            if token.text == "endmodule":
                self.take()
                break
            if token.kind == "end":
                self.fail("garbled netlist, missing endmodule")
            if token.text in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif token.text == "assign":
                self.fail("assign statements cannot be mapped, buffer them in synthesis (insbuf)")
            elif token.kind in ("name", "escaped"):
                self.instance(module)
            else:
                self.fail(f"garbled netlist, unexpected {token.text!r}")

        if self.peek().kind != "end":
            self.fail("only one flat module is supported, found more after endmodule")

        for port in module.port_order:
            if port not in module.nets:
                self.fail(f"port {port} has no declaration")
        return module

    def declaration(self, module):
        self.take()
        if self.peek().text == "signed":
            self.take()
        bounds = None
        if self.peek().text == "[":
            self.take()
            first = self.integer()
            self.expect(":")
            second = self.integer()
            self.expect("]")
            bounds = (first, second)
        while True:
            name = self.identifier()
            previous = module.nets.get(name, bounds)
            if previous != bounds:
                self.fail(f"net {name} is declared twice with different widths")
            module.nets[name] = bounds
            if self.peek().text != ",":
                break
            self.take()
        self.expect(";")

    def instance(self, module):
        start = self.peek()
        cell = self.identifier()
        if self.peek().text == "#":
            self.fail(f"parameters on cell {cell} cannot be mapped")
        name = self.identifier()
        self.expect("(")
        pins = {}
        if self.peek().text != ")":
            while True:
                if self.peek().text != ".":
                    self.fail(f"instance {name} must use named port connections")
                self.take()
                pin = self.identifier()
                if pin in pins:
                    self.fail(f"instance {name} connects pin {pin} twice")
                self.expect("(")
                pins[pin] = self.connection(name, pin)
                self.expect(")")
                if self.peek().text != ",":
                    break
                self.take()
        self.expect(")")
        self.expect(";")
        module.instances.append((cell, name, pins, start.line))

    def connection(self, instance, pin):
        token = self.peek()
        if token.text == ")":
            return None
        if token.kind == "number":
            self.fail(f"instance {instance} pin {pin} is tied to a constant, map tie-offs to the conb cell")
        if token.text == "{":
            self.fail(f"instance {instance} pin {pin} has a concatenation, which cannot be mapped")
        net = self.identifier()
        if self.peek().text != "[":
            return (net, None)
        self.take()
        bit = self.integer()
        if self.peek().text == ":":
            self.fail(f"instance {instance} pin {pin} has a bus slice {net}[{bit}:...], which cannot be mapped")
        self.expect("]")
        return (net, bit)


# name nets

class NetNamer:
    def __init__(self, module, supply, ground):
        self.module = module
        self.reserved = {supply, ground}
        self.owner = {}

    def bit_name(self, net, bit, where):
        bounds = self.module.nets.get(net, "missing")
        if bounds == "missing":
            escaped = re.fullmatch(r"(.+)\[(\d+)\]", net)
            if bit is None and escaped and escaped.group(1) in self.module.nets:
                return self.bit_name(escaped.group(1), int(escaped.group(2)), where)
            raise ConversionError(f"{where}: net {net} is not declared")

        if bounds is None:
            if bit is not None:
                raise ConversionError(f"{where}: net {net} is a single bit but is indexed [{bit}]")
            spice = net
        else:
            if bit is None:
                width = abs(bounds[0] - bounds[1]) + 1
                raise ConversionError(f"{where}: bus {net} ({width} bits) on a single-bit pin cannot be mapped")
            if not min(bounds) <= bit <= max(bounds):
                raise ConversionError(f"{where}: index {net}[{bit}] is outside [{bounds[0]}:{bounds[1]}]")
            spice = f"{net}{bit}"

        key = (net, bit)
        if not SPICE_NAME.match(spice):
            raise ConversionError(f"{where}: net {net} cannot be written as a SPICE node name")
        if spice.lower() in self.reserved:
            raise ConversionError(f"{where}: net {spice} clashes with a supply net name")
        # SPICE node names are case-insensitive
        if self.owner.setdefault(spice.lower(), key) != key:
            raise ConversionError(f"{where}: nets {self.owner[spice.lower()][0]} and {net} both map to node {spice}")
        return spice

    def port_names(self):
        names = []
        for port in self.module.port_order:
            bounds = self.module.nets[port]
            where = f"port {port}"
            if bounds is None:
                names.append(self.bit_name(port, None, where))
                continue
            low, high = min(bounds), max(bounds)
            names.extend(self.bit_name(port, bit, where) for bit in range(low, high + 1))
        return names


# write SPICE

def convert(module, cells, supply, ground):
    namer = NetNamer(module, supply.lower(), ground.lower())
    rails = {"supply": supply, "ground": ground}
    ports = namer.port_names()

    seen = set()
    lines = []
    for cell, name, connections, line in module.instances:
        where = f"instance {name} (line {line})"
        if cell not in cells:
            raise ConversionError(f"{where}: unknown cell {cell}, not in the kit SPICE")
        spice_name = "X" + name
        if not SPICE_NAME.match(spice_name):
            raise ConversionError(f"{where}: instance name cannot be written to SPICE")
        if spice_name.lower() in seen:
            raise ConversionError(f"{where}: instance name is used twice")
        seen.add(spice_name.lower())

        kit_pins = cells[cell]
        for pin in connections:
            if pin not in kit_pins:
                raise ConversionError(f"{where}: cell {cell} has no pin {pin}")
            if pin in SUPPLY_PINS:
                raise ConversionError(f"{where}: supply pin {pin} is connected in the netlist, expected a netlist without power pins")

        nodes = []
        for pin in kit_pins:
            if pin in SUPPLY_PINS:
                nodes.append(rails[SUPPLY_PINS[pin]])
            elif connections.get(pin) is not None:
                net, bit = connections[pin]
                nodes.append(namer.bit_name(net, bit, where))
            elif TIE_CELL.search(cell) and pin in TIE_OUTPUTS:
                nodes.append(f"{name}_{pin}_open")
            else:
                raise ConversionError(f"{where}: pin {pin} of cell {cell} is missing from the instance")
        lines.append(wrap([spice_name, *nodes, cell]))

    return ports, lines


def wrap(words, width=100):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a flat Yosys gate netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="flat gate netlist from Yosys write_verilog")
    parser.add_argument("kit", help="standard-cell SPICE file of the kit")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--supply", default="vdd", help="net for VPWR and VPB (default vdd)")
    parser.add_argument("--ground", default="vss", help="net for VGND and VNB (default vss)")
    arguments = parser.parse_args(argv)

    command = shlex.join(["python3", *sys.argv]) if argv is None else shlex.join(["verilog_to_spice.py", *argv])
    try:
        # read kit and netlist
        cells = read_kit(arguments.kit)
        print(f"verilog_to_spice: read {len(cells)} cells from {arguments.kit}")
        text = read_text(arguments.netlist, "netlist")
        module = NetlistParser(tokenize(text, arguments.netlist), arguments.netlist).parse()
        print(f"verilog_to_spice: read module {module.name} with {len(module.instances)} instances")

        # build subcircuit
        ports, lines = convert(module, cells, arguments.supply, arguments.ground)
        header = [
            f"* Generated from {arguments.netlist} by verilog_to_spice.py, do not edit",
            f"* Command: {command}",
            "",
            wrap([".subckt", module.name, *ports, arguments.supply, arguments.ground]),
            *lines,
            f".ends {module.name}",
        ]

        output = Path(arguments.output)
        try:
            output.parent.mkdir(parents=True, exist_ok=True)
            output.write_text("\n".join(header) + "\n")
        except OSError as error:
            raise ConversionError(f"cannot write {output}: {error.strerror}") from None
    except ConversionError as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1

    print(f"verilog_to_spice: wrote {len(lines)} instances to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
