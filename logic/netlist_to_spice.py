#!/usr/bin/env python3
"""Write the Yosys netlist of tousar_sar as a SPICE subcircuit of extracted kit cells."""

import argparse
import collections
import pathlib
import re
import sys

PORTS = (
    ["CLK", "RST_N", "TEST_EN", "SCAN_EN", "SCAN_IN", "CMP", "SAMPLE", "CLKC"]
    + [f"UP{i}" for i in range(8, -1, -1)]
    + [f"DN{i}" for i in range(8, -1, -1)]
    + [f"DOUT{i}" for i in range(9, -1, -1)]
    + ["EOC", "DEC", "SCAN_OUT", "VDD", "VSS"]
)
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
WIRE_BASE_FF = 0.5
WIRE_PER_FANOUT_FF = 0.5


class NetlistError(Exception):
    pass


# Verilog netlist

TOKEN = re.compile(r"""
    (?P<space>\s+|//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<number>\d+'[bdh][0-9a-fA-FxzXZ_]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}.,;:=])
""", re.VERBOSE | re.DOTALL)


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        if match.lastgroup == "space":
            continue
        value = match.group()
        if match.lastgroup == "escaped":
            value = value[1:]
        tokens.append((match.lastgroup, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            raise NetlistError("netlist ends early")
        return self.tokens[self.index][1]

    def take(self, expected=None):
        value = self.peek()
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return value

    def net(self):
        """One bit: a name, a name with an index, or a constant (returned as such)."""
        kind, value = self.tokens[self.index]
        self.index += 1
        if kind == "number":
            return "'" + value
        if kind not in ("name", "escaped"):
            raise NetlistError(f"expected a net, found {value!r}")
        if self.peek() == "[":
            self.take("[")
            bit = self.take()
            if not bit.isdigit() or self.peek() != "]":
                raise NetlistError(f"only single-bit selects are read, found {value}[{bit}")
            self.take("]")
            value = f"{value}[{bit}]"
        return value


def read_netlist(text, top="tousar_sar"):
    """Return (ports as {name: width}, instances as [(cell, name, {pin: net})], aliases)."""
    parser = Parser(tokenize(text))
    while parser.peek() != "module":
        parser.take()
    parser.take("module")
    if parser.take() != top:
        raise NetlistError(f"the netlist's first module is not {top}")
    parser.take("(")
    while parser.take() != ")":
        pass
    parser.take(";")

    ports, widths, instances, aliases = {}, {}, [], []
    while True:
        word = parser.take()
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            width = 1
            if parser.peek() == "[":
                parser.take("[")
                high = int(parser.take())
                parser.take(":")
                low = int(parser.take())
                parser.take("]")
                if low != 0:
                    raise NetlistError(f"vector with low index {low} is not read")
                width = high + 1
            names = [parser.take()]
            while parser.peek() == ",":
                parser.take(",")
                names.append(parser.take())
            parser.take(";")
            for name in names:
                widths[name] = width
                if word != "wire":
                    ports[name] = width
        elif word == "assign":
            left = parser.net()
            parser.take("=")
            right = parser.net()
            parser.take(";")
            aliases.append((left, right))
        else:
            cell = word
            name = parser.take()
            parser.take("(")
            pins = {}
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.take()
                parser.take("(")
                if parser.peek() == ")":
                    raise NetlistError(f"{name}: pin {pin} is left open")
                if parser.peek() == "{":
                    raise NetlistError(f"{name}: pin {pin} takes a concatenation")
                pins[pin] = parser.net()
                parser.take(")")
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            instances.append((cell, name, pins))
    if not instances:
        raise NetlistError("the netlist has no cell instances")
    return ports, widths, instances, aliases


# Cell views

def read_subcircuit(path, cell):
    """Return (pin order, text) of the extracted subcircuit CELL in PATH."""
    if not path.is_file():
        raise NetlistError(f"no extracted netlist for {cell} (expected {path})")
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise NetlistError(f"{path} holds no .subckt {cell}")
    pins = [pin for pin in match.group(1).split() if "=" not in pin]
    if not re.search(r"^\.ends", text, re.MULTILINE | re.IGNORECASE):
        raise NetlistError(f"{path} has no .ends")
    return pins, text


def read_directions(liberty_text, cells):
    """Return {cell: {pin: direction}} for the signal pins of CELLS in a Liberty file."""
    directions = {}
    for cell in cells:
        start = liberty_text.find(f'cell ("{cell}")')
        if start < 0:
            start = liberty_text.find(f"cell ({cell})")
        if start < 0:
            raise NetlistError(f"Liberty has no cell {cell}")
        depth, pin_depth, pin, pins = 0, None, None, {}
        for match in re.finditer(r'[{}]|\bpin\s*\(\s*"?(\w+)"?\s*\)|\bdirection\s*:\s*"?(\w+)"?',
                                 liberty_text[start:]):
            token = match.group()
            if token == "{":
                depth += 1
            elif token == "}":
                depth -= 1
                if pin_depth is not None and depth < pin_depth:
                    pin, pin_depth = None, None
                if depth == 0:
                    break
            elif match.group(1):
                pin, pin_depth = match.group(1), depth + 1
            elif match.group(2) and pin is not None and depth == pin_depth:
                pins[pin] = match.group(2)
        if not pins:
            raise NetlistError(f"Liberty gives no pins for {cell}")
        directions[cell] = pins
    return directions


# Placed cells left out of the netlist

def read_placed_cells(def_text):
    """Count of each cell in the COMPONENTS section of a placed design (DEF)."""
    match = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", def_text, re.MULTILINE | re.DOTALL)
    if not match:
        raise NetlistError("the placed design has no complete COMPONENTS section")
    cells = re.findall(r"^\s*-\s+\S+\s+(\S+)", match.group(2), re.MULTILINE)
    if len(cells) != int(match.group(1)):
        raise NetlistError(f"the placed design lists {len(cells)} components where it declares {match.group(1)}")
    return collections.Counter(cells)


def device_count(kit_text, cell):
    """Devices in the kit's own subcircuit of CELL."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s[^\n]*\n(.*?)^\.ends", kit_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise NetlistError(f"the kit's netlists have no {cell}")
    return sum(1 for line in match.group(1).splitlines() if line[:1].isalpha())


def left_out_cells(instances, placed, kit_text):
    """Cells placed but not in the netlist, as {cell: count}. Each must hold no devices."""
    used = collections.Counter(cell for cell, _, _ in instances)
    short = sorted(cell for cell in used if placed[cell] < used[cell])
    if short:
        raise NetlistError(f"the placed design has fewer {', '.join(short)} than the netlist")
    left = {cell: placed[cell] - used[cell] for cell in sorted(placed) if placed[cell] > used[cell]}
    for cell, count in left.items():
        devices = device_count(kit_text, cell)
        if devices:
            raise NetlistError(f"{count} {cell} are placed but not in the netlist, and each holds {devices} devices")
    return left


# Nets

def port_bit_name(name, bit, width):
    return name if width == 1 else f"{name}{bit}"


def spice_name(net):
    cleaned = re.sub(r"[^A-Za-z0-9_]+", "_", net).strip("_")
    if not cleaned or cleaned[0].isdigit():
        cleaned = "n" + cleaned
    if cleaned.lower() == "gnd":
        raise NetlistError(f"net {net} would become node gnd, which ngspice ties to node 0")
    return cleaned


def build_nets(ports, widths, instances, aliases):
    """Map every netlist bit to a SPICE node name, ports by their own names."""
    port_nodes = {}
    for name, width in ports.items():
        for bit in range(width):
            key = name if width == 1 else f"{name}[{bit}]"
            port_nodes[key] = port_bit_name(name, bit, width)
    expected = set(PORTS) - {"VDD", "VSS"}
    if set(port_nodes.values()) != expected:
        missing = sorted(expected - set(port_nodes.values()))
        extra = sorted(set(port_nodes.values()) - expected)
        raise NetlistError(f"ports differ from the subcircuit's: missing {missing}, extra {extra}")

    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for left, right in aliases:
        for side in (left, right):
            if side.startswith("'"):
                raise NetlistError(f"assign of a constant ({left} = {right}) is not read")
        a, b = find(left), find(right)
        if a in port_nodes and b in port_nodes and a != b:
            raise NetlistError(f"assign joins two ports, {a} and {b}")
        if b in port_nodes:
            parent[a] = b
        else:
            parent[b] = a

    nodes = {}
    used = set(PORTS)
    for cell, name, pins in instances:
        for pin, net in pins.items():
            if net.startswith("'"):
                raise NetlistError(f"{name}: pin {pin} is tied to a constant {net[1:]}")
            root = find(net)
            if root in port_nodes:
                nodes[net] = port_nodes[root]
                continue
            if root not in nodes:
                node = spice_name(root)
                if node in used:
                    raise NetlistError(f"net {root} maps to {node}, which is taken")
                used.add(node)
                nodes[root] = node
            nodes[net] = nodes[root]
    return nodes


# SPICE

def instance_name(name, cell):
    suffix = "\\" + cell
    if name.endswith(suffix):
        name = name[: -len(suffix)]
    return "X" + spice_name(name)


def write_spice(netlist_path, liberty_path, extracted_dir, placed_path=None, kit_spice_path=None,
                script_name="logic/netlist_to_spice.py", lvs=False):
    ports, widths, instances, aliases = read_netlist(pathlib.Path(netlist_path).read_text())
    left_out = {}
    if placed_path:
        placed = read_placed_cells(pathlib.Path(placed_path).read_text())
        left_out = left_out_cells(instances, placed, pathlib.Path(kit_spice_path).read_text())
    nodes = build_nets(ports, widths, instances, aliases)
    cells = sorted({cell for cell, _, _ in instances})
    views = {cell: read_subcircuit(pathlib.Path(extracted_dir) / f"{cell}.spice", cell) for cell in cells}
    directions = read_directions(pathlib.Path(liberty_path).read_text(), cells)

    # Instances
    lines, names, fanout, open_count = [], set(), {}, 0
    for cell, name, pins in instances:
        order, _ = views[cell]
        for pin in pins:
            if pin not in order:
                raise NetlistError(f"{name}: pin {pin} of {cell} is not in its extracted subcircuit")
        connections = []
        for pin in order:
            if pin in SUPPLIES:
                connections.append(SUPPLIES[pin])
            elif pin in pins:
                node = nodes[pins[pin]]
                connections.append(node)
                if directions[cell].get(pin) == "input":
                    fanout[node] = fanout.get(node, 0) + 1
                elif directions[cell].get(pin) is None:
                    raise NetlistError(f"{name}: Liberty gives no direction for pin {pin} of {cell}")
            elif directions[cell].get(pin) == "output":
                open_count += 1
                connections.append(f"open{open_count}")
            else:
                raise NetlistError(f"{name}: pin {pin} of {cell} is not mapped")
        label = instance_name(name, cell)
        if label in names:
            raise NetlistError(f"two instances map to {label}")
        names.add(label)
        lines.append(f"{label} {' '.join(connections)} {cell}")

    # Wire loads
    # Port nets get one too, for their wiring inside the block; the top level adds its own.
    wired = sorted(set(nodes.values()))
    loads = []
    for node in wired:
        farads = (WIRE_BASE_FF + WIRE_PER_FANOUT_FF * fanout.get(node, 0)) * 1e-15
        loads.append(f"Cwire_{node} {node} VSS {farads:.3g}")

    # LVS compares the kit's own cells and fails any ideal element, so it gets the instances alone
    if lvs:
        return "\n".join([
            f"* Generated by {script_name} from {netlist_path}; edit the RTL, not this file",
            "* For LVS: the kit's cells by name, with no wire loads",
            "",
            f".subckt tousar_sar {' '.join(PORTS)}",
            *lines,
            ".ends tousar_sar",
            "",
        ]), cells, left_out

    out = [
        f"* Generated by {script_name} from {netlist_path}; edit the RTL, not this file",
        f"* Wire loads are estimates: {WIRE_BASE_FF} fF plus {WIRE_PER_FANOUT_FF} fF per fanout inside the block on every signal net",
        *([f"* Placed but left out, holding no devices: {', '.join(f'{count} {cell}' for cell, count in left_out.items())}"]
          if left_out else []),
        "",
        f".subckt tousar_sar {' '.join(PORTS)}",
        *lines,
        "",
        *loads,
        ".ends tousar_sar",
        "",
    ]
    for cell in cells:
        out.append(views[cell][1].rstrip())
        out.append("")
    return "\n".join(out), cells, left_out


def list_cells(netlist_path):
    _, _, instances, _ = read_netlist(pathlib.Path(netlist_path).read_text())
    return sorted({cell for cell, _, _ in instances})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--list-cells", action="store_true", help="print the cells used and stop")
    parser.add_argument("--liberty")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--placed", help="the placed design (DEF), whose cells left out of the netlist must hold no devices")
    parser.add_argument("--kit-spice", help="the kit's netlists of its cells, needed with --placed")
    parser.add_argument("--output")
    parser.add_argument("--lvs", action="store_true", help="the instances alone, for LVS against the kit's cells")
    args = parser.parse_args(argv)

    try:
        if args.list_cells:
            print(" ".join(list_cells(args.netlist)))
            return 0
        if not args.liberty or not args.output:
            parser.error("--liberty and --output are needed")
        if bool(args.placed) != bool(args.kit_spice):
            parser.error("--placed and --kit-spice go together")
        text, cells, left_out = write_spice(args.netlist, args.liberty, args.extracted, args.placed, args.kit_spice,
                                            lvs=args.lvs)
    except (NetlistError, OSError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.output).write_text(text)
    print(f"wrote {args.output}: {len(cells)} cell types")
    for cell, count in left_out.items():
        print(f"left out {count} {cell}, placed without devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
