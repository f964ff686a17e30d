"""The sequencer's gate netlist as a subcircuit of the kit's cells: python -m glecor.gates NETLIST.v OUT.spice"""

import os
import re
import sys
from pathlib import Path

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBRARY = KIT_CELLS / "spice/sky130_fd_sc_hd.spice"
BLACKBOX = KIT_CELLS / "verilog/sky130_fd_sc_hd__blackbox.v"

TOP = "glecor_seq"
NAME = "glecor_seq_gates"
BUSES = {"CNT_BIAS": "CB", "CNT_CM": "CC"}
PORTS = ("VDD", "VSS", "CLK", "PD", "RSTW", "QEN", "CB4", "CB3", "CB2", "CB1", "CB0",
         "CC4", "CC3", "CC2", "CC1", "CC0", "EN", "ENQ", "RSTI", "READY")

# supply pins of the kit's cells and the nets that a netlist with power pins may tie them to
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLY_NETS = {"VDD": {"VPWR", "VPB", "VDD", "VCCD1"}, "VSS": {"VGND", "VNB", "VSS", "VSSD1"}}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=#])
""", re.S | re.X)


class GatesError(ValueError):
    """A netlist, cell or connection that the converter can't turn into SPICE."""


# kit library

def subcircuits(paths):
    """Port order of every .subckt in the given SPICE files, continuation lines joined."""
    ports = {}
    for path in paths:
        text = Path(path).read_text()
        text = re.sub(r"\n\+", " ", text)
        for line in text.splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                if len(words) < 2:
                    raise GatesError(f"{path}: a .subckt line without a name")
                ports[words[1]] = words[2:]
    if not ports:
        raise GatesError(f"no .subckt line in {', '.join(str(path) for path in paths)}")
    return ports


def outputs(path):
    """Output pins of every cell in the kit's blackbox Verilog, the pins that may be left open."""
    found = {}
    for name, body in re.findall(r"^module\s+(\w+)\s*\((.*?)^endmodule", Path(path).read_text(), re.S | re.M):
        found[name] = set(re.findall(r"^\s*output\s+(?:\[[^\]]*\]\s*)?(\w+)\s*;", body, re.M))
    if not found:
        raise GatesError(f"no module in {path}")
    return found


# Verilog

def tokens(text):
    """(kind, text, line) of each token, comments and attributes dropped."""
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:].split("\n", 1)[0]
            raise GatesError(f"line {line}: can't read {snippet!r}")
        kind = match.lastgroup
        if kind not in ("space", "comment", "attribute"):
            value = match[0][1:] if kind == "escaped" else match[0]
            found.append((kind, value, line))
        line += match[0].count("\n")
        position = match.end()
    return found


def statements(text):
    """The token lists of each statement, split at semicolons, with module and endmodule apart."""
    current, found = [], []
    for token in tokens(text):
        kind, value, _ = token
        if kind == "name" and value == "endmodule" and not current:
            found.append([token])
        elif kind == "symbol" and value == ";":
            if current:
                found.append(current)
            current = []
        else:
            current.append(token)
    if current:
        raise GatesError(f"line {current[0][2]}: statement without a semicolon")
    return found


class Module:
    def __init__(self):
        self.ports, self.widths, self.directions = [], {}, {}
        self.instances, self.assigns = [], []


def constant_bits(value, line):
    size, _, rest = value.partition("'")
    rest = rest.lstrip("sS")
    base, digits = rest[0].lower(), rest[1:].replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise GatesError(f"line {line}: undefined constant {value}")
    number = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    width = int(size) if size else max(1, number.bit_length())
    return [("const", (number >> bit) & 1) for bit in reversed(range(width))]


class Expression:
    """Bits of a connection, most significant first: ("net", name) or ("const", 0 or 1)."""

    def __init__(self, module, words):
        self.module, self.words, self.position = module, words, 0

    def peek(self):
        return self.words[self.position] if self.position < len(self.words) else (None, None, None)

    def take(self, value=None):
        token = self.peek()
        if token[0] is None or (value is not None and token[1] != value):
            line = token[2] if token[0] else self.words[-1][2] if self.words else "?"
            raise GatesError(f"line {line}: expected {value or 'more'} in a connection")
        self.position += 1
        return token

    def bits(self):
        kind, value, line = self.take()
        if kind == "symbol" and value == "{":
            found = self.bits()
            while self.peek()[1] == ",":
                self.take(",")
                found += self.bits()
            self.take("}")
            return found
        if kind == "constant":
            return constant_bits(value, line)
        if kind not in ("name", "escaped"):
            raise GatesError(f"line {line}: unexpected {value!r} in a connection")
        if self.peek()[1] == "[":
            self.take("[")
            high = int(self.take()[1])
            low = high
            if self.peek()[1] == ":":
                self.take(":")
                low = int(self.take()[1])
            self.take("]")
            step = -1 if high >= low else 1
            return [("net", f"{value}[{bit}]") for bit in range(high, low + step, step)]
        width = self.module.widths.get(value)
        if width:
            high, low = width
            step = -1 if high >= low else 1
            return [("net", f"{value}[{bit}]") for bit in range(high, low + step, step)]
        return [("net", value)]

    def whole(self):
        found = self.bits()
        if self.position != len(self.words):
            raise GatesError(f"line {self.words[self.position][2]}: can't read {self.words[self.position][1]!r}")
        return found


def parse(text, top=TOP):
    """The named module of a gate netlist: ports, widths, instances with their pins, and assigns."""
    module, inside = None, False
    for words in statements(text):
        kind, value, line = words[0]
        if value == "module":
            if inside:
                raise GatesError(f"line {line}: module inside a module")
            inside = True
            if len(words) > 1 and words[1][1] == top:
                module = Module()
                module.ports = [word[1] for word in words[2:] if word[0] in ("name", "escaped")]
            continue
        if value == "endmodule":
            if not inside:
                raise GatesError(f"line {line}: endmodule outside a module")
            inside = False
            continue
        if not inside:
            raise GatesError(f"line {line}: {value!r} outside a module")
        if module is None:
            continue
        if value in ("input", "output", "inout", "wire", "supply0", "supply1", "tri"):
            declaration(module, words)
        elif value == "assign":
            equals = [index for index, word in enumerate(words) if word[1] == "="]
            if len(equals) != 1:
                raise GatesError(f"line {line}: can't read this assign")
            left = Expression(module, words[1:equals[0]]).whole()
            right = Expression(module, words[equals[0] + 1:]).whole()
            if len(left) != len(right):
                raise GatesError(f"line {line}: assign of {len(right)} bits to {len(left)}")
            module.assigns += [(a, b, line) for a, b in zip(left, right)]
        elif kind in ("name", "escaped"):
            module.instances.append(instance(module, words))
        else:
            raise GatesError(f"line {line}: can't read {value!r}")
    if inside:
        raise GatesError("module without endmodule")
    if module is None:
        raise GatesError(f"no module {top} in the netlist")
    return module


def declaration(module, words):
    _, kind, line = words[0]
    rest = words[1:]
    if rest and rest[0][1] in ("wire", "logic", "reg"):
        rest = rest[1:]
    width = None
    if rest and rest[0][1] == "[":
        try:
            if [word[1] for word in rest[:5]][2::2] != [":", "]"]:
                raise ValueError
            width = (int(rest[1][1]), int(rest[3][1]))
        except (ValueError, IndexError):
            raise GatesError(f"line {line}: can't read this {kind} range") from None
        rest = rest[5:]
    names = [word for word in rest if word[1] != ","]
    if not names or any(word[0] not in ("name", "escaped") for word in names):
        raise GatesError(f"line {line}: can't read this {kind} declaration")
    for word in names:
        if width:
            module.widths[word[1]] = width
        if kind in ("input", "output", "inout"):
            module.directions[word[1]] = kind


def instance(module, words):
    """(cell, name, {pin: bits or None}, line) of a cell instance with named connections."""
    _, cell, line = words[0]
    if len(words) > 1 and words[1][1] == "#":
        raise GatesError(f"line {line}: parameters on an instance of {cell}")
    if len(words) < 4 or words[1][0] not in ("name", "escaped") or words[2][1] != "(" or words[-1][1] != ")":
        raise GatesError(f"line {line}: can't read this instance of {cell}")
    name = words[1][1]
    body = words[3:-1]
    pins, position = {}, 0
    while position < len(body):
        if body[position][1] != "." or position + 2 >= len(body) or body[position + 2][1] != "(":
            raise GatesError(f"line {body[position][2]}: {name} has a connection that is not by name")
        pin = body[position + 1][1]
        depth, end = 0, position + 2
        while True:
            if end >= len(body):
                raise GatesError(f"line {line}: unbalanced brackets on {name}")
            if body[end][1] == "(":
                depth += 1
            elif body[end][1] == ")":
                depth -= 1
                if depth == 0:
                    break
            end += 1
        inner = body[position + 3:end]
        if pin in pins:
            raise GatesError(f"line {line}: pin {pin} of {name} connected twice")
        pins[pin] = Expression(module, inner).whole() if inner else None
        position = end + 1
        if position < len(body):
            if body[position][1] != ",":
                raise GatesError(f"line {body[position][2]}: can't read {body[position][1]!r} on {name}")
            position += 1
    return cell, name, pins, line


# nets

class Nets:
    """Verilog bits joined by assigns, each group named once in SPICE, case-blind as ngspice is."""

    def __init__(self):
        self.parent, self.spice, self.taken = {}, {}, set()

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def fixed(self, bit, name):
        self.spice[self.find(bit)] = name
        self.taken.add(name.lower())

    def join(self, a, b, line):
        a, b = self.find(a), self.find(b)
        if a == b:
            return
        if a in self.spice and b in self.spice and self.spice[a].lower() != self.spice[b].lower():
            raise GatesError(f"line {line}: an assign joins {self.spice[a]} and {self.spice[b]}, "
                             "which would need a device between them")
        if b in self.spice:
            a, b = b, a
        self.parent[b] = a

    def name(self, bit):
        root = self.find(bit)
        if root not in self.spice:
            base = re.sub(r"\W", "_", root[1])
            if base.isdigit() or base.lower() == "gnd":
                base = f"n{base}"
            candidate, count = base, 1
            while candidate.lower() in self.taken:
                count += 1
                candidate = f"{base}_{count}"
            self.fixed(root, candidate)
        return self.spice[root]


def port_bits(module):
    """The SPICE port of each Verilog bit of the module's own ports."""
    wanted = {"CLK", "PD", "RSTW", "QEN", "CNT_BIAS", "CNT_CM", "EN", "ENQ", "RSTI", "READY"}
    given = set(module.ports) - {"VPWR", "VGND", "VDD", "VSS"}
    if given != wanted:
        missing, extra = sorted(wanted - given), sorted(given - wanted)
        raise GatesError(f"ports of {TOP} differ: missing {missing}, unexpected {extra}")
    bits = {}
    for port in module.ports:
        if port in BUSES:
            if module.widths.get(port) != (4, 0):
                raise GatesError(f"{port} must be [4:0]")
            for bit in range(5):
                bits[("net", f"{port}[{bit}]")] = f"{BUSES[port]}{bit}"
        elif port in PORTS:
            if port in module.widths:
                raise GatesError(f"{port} must be one bit")
            bits[("net", port)] = port
    return bits


def netlist(text, library=(LIBRARY,), blackbox=BLACKBOX, source="the gate netlist"):
    """The SPICE text of the subcircuit for a gate netlist's text."""
    module = parse(text)
    ports = subcircuits(library)
    directions = outputs(blackbox) if blackbox else {}
    nets = Nets()
    nets.fixed(("const", 1), "VDD")
    nets.fixed(("const", 0), "VSS")
    for name in SUPPLY_NETS["VDD"]:
        if name in module.ports or name in module.directions:
            nets.fixed(("net", name), "VDD")
    for name in SUPPLY_NETS["VSS"]:
        if name in module.ports or name in module.directions:
            nets.fixed(("net", name), "VSS")
    for bit, name in port_bits(module).items():
        nets.fixed(bit, name)
    for left, right, line in module.assigns:
        nets.join(left, right, line)

    lines = [f"* {NAME}: kit cells of {TOP}, written by python -m glecor.gates from {source}",
             f".subckt {NAME} {' '.join(PORTS)}"]
    names = set()
    for cell, name, pins, line in module.instances:
        if cell not in ports:
            raise GatesError(f"line {line}: no subcircuit {cell} in the kit's cells")
        order = ports[cell]
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise GatesError(f"line {line}: {cell} has no pin {', '.join(unknown)}")
        nodes = []
        for pin in order:
            bits = pins.get(pin)
            if pin in SUPPLY:
                if bits is not None and (len(bits) != 1 or nets.name(bits[0]) != SUPPLY[pin]):
                    raise GatesError(f"line {line}: {name}.{pin} is not on {SUPPLY[pin]}")
                nodes.append(SUPPLY[pin])
                continue
            if bits is None:
                if cell not in directions or pin not in directions[cell]:
                    raise GatesError(f"line {line}: input {pin} of {name} ({cell}) is not connected")
                bits = [("open", f"{name}.{pin}")]
            if len(bits) != 1:
                raise GatesError(f"line {line}: {name}.{pin} takes {len(bits)} bits")
            nodes.append(nets.name(bits[0]))
        label = "x" + re.sub(r"\W", "_", name)
        candidate, count = label, 1
        while candidate.lower() in names:
            count += 1
            candidate = f"{label}_{count}"
        names.add(candidate.lower())
        lines.append(f"{candidate} {' '.join(nodes)} {cell}")
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python -m glecor.gates NETLIST.v OUT.spice")
    source, target = Path(argv[0]), Path(argv[1])
    try:
        text = netlist(source.read_text(), source=source.name)
    except (GatesError, OSError) as error:
        sys.exit(f"glecor.gates: {source}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    count = sum(1 for line in text.splitlines() if line.startswith("x"))
    print(f"{target}: {count} instances")


if __name__ == "__main__":
    main(sys.argv[1:])
