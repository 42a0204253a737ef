"""Small readers of the project's SPICE netlists."""

import re
from collections import Counter
from dataclasses import dataclass


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with continuations joined and comments dropped, as (line number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def bare_gnd_nodes(text):
    """Line numbers of element and subcircuit lines that name a node gnd."""
    found = []
    in_control = False
    for number, line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        if in_control or (word.startswith(".") and word != ".subckt"):
            continue
        fields = [field for field in line.split() if "=" not in field]
        if any(field.lower() == "gnd" for field in fields[1:]):
            found.append(number)
    return found


def subcircuit(text, name):
    """Ports and body lines of one subcircuit."""
    body, ports, inside = [], None, False
    for _, line in logical_lines(text):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt" and fields[1].lower() == name.lower():
            ports = [field for field in fields[2:] if "=" not in field]
            inside = True
        elif inside and word == ".ends":
            return ports, body
        elif inside:
            body.append(fields)
    raise NetlistError(f"no complete subcircuit {name}")


GROUPS = 9
TOPS = ("TOPP", "TOPN")
MIM = "sky130_fd_pr__cap_mim_m3_1"

# clocked and data nets of the analog core
CONTROL = ("SAMPLE", "CLKC", "CMP", "CMPN",
           *(f"UP{group}" for group in range(GROUPS)), *(f"DN{group}" for group in range(GROUPS)))

# the sampling gate's inner drive nets, as a flat extraction of the core names them
GATE_DRIVE = ("XSAMPLE_SAMPLE_B", "XSAMPLE_SAMPLE_D", "XSAMPLE_SB", "XSAMPLE_S")


def own_top(node):
    """The top plate that a bottom-plate node of the array faces, or None."""
    if re.fullmatch(r"B[PN][0-8]", node):
        return f"TOP{node[1]}"
    return None


def subcircuits(text):
    """Name, ports and body lines of every subcircuit, in order."""
    found, current = [], None
    for number, line in logical_lines(text):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: subcircuit inside {current[0]}")
            if len(fields) < 2:
                raise NetlistError(f"line {number}: subcircuit without a name")
            current = (fields[1], [field for field in fields[2:] if "=" not in field], [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            found.append(current)
            current = None
        elif current is not None:
            current[2].append(fields)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return found


def mim_plates(fields):
    """The two plates of a MIM unit's line, upper case, or None for any other line."""
    if fields[0][0].lower() != "x" or MIM not in (field.lower() for field in fields):
        return None
    nodes = [field.upper() for field in fields[1:] if "=" not in field]
    if len(nodes) != 3:
        raise NetlistError(f"MIM unit {fields[0]} with {len(nodes) - 1} nodes")
    return nodes[0], nodes[1]


def array_prefix(fields):
    """The prefix of a MIM unit joining a top plate to a bottom plate of the same
    instance, "" in the core or the array itself and "XCORE_" in the macro; else None."""
    plates = mim_plates(fields)
    if plates is None:
        return None
    for top, other in (plates, plates[::-1]):
        match = re.fullmatch(r"(.*)TOP([PN])", top)
        if match and re.fullmatch(re.escape(match.group(1)) + r"B" + match.group(2) + r"[0-8]", other):
            return match.group(1)
    return None


def joins_plates(fields):
    return array_prefix(fields) is not None


def find_array(text):
    """Name, ports and body of the one subcircuit whose MIM units join a top plate to a bottom plate."""
    holders = [found for found in subcircuits(text) if any(joins_plates(fields) for fields in found[2])]
    if not holders:
        raise NetlistError("no array: no MIM unit joins TOPP or TOPN to a bottom plate B[PN][0-8]")
    if len(holders) > 1:
        names = ", ".join(name for name, _, _ in holders)
        raise NetlistError(f"{len(holders)} subcircuits hold an array: {names}")
    return holders[0]


def element_nets(fields):
    """Upper-case nets of one element line."""
    kind = fields[0][0].lower()
    nodes = [field.upper() for field in fields[1:] if "=" not in field]
    if kind == "x":
        return nodes[:-1]
    if kind == "m":
        return nodes[:4]
    return nodes[:2]


def unprefixed(fields, prefix):
    """An element line with the array's instance prefix taken off every node that has it."""
    def strip(field):
        upper = field.upper()
        return field[len(prefix):] if "=" not in field and upper.startswith(prefix) else field
    return [fields[0]] + [strip(field) for field in fields[1:]]


@dataclass
class Capacitors:
    """The array's MIM units by (top plate, other plate), every capacitor line summed by
    its pair of nodes, the units' one size, and every net of the array's subcircuit."""
    units: Counter
    wiring: Counter
    size: tuple
    nets: frozenset


def array_capacitors(text):
    """The array's capacitors, from whichever subcircuit holds it.

    The array's units are the MIM units on TOPP or TOPN. Ring dummies and any
    other MIM between other nets are left out. A schematic array has no
    capacitor lines, so a plate of the array without one fails.
    """
    name, ports, body = find_array(text)
    prefix = next(found for found in map(array_prefix, body) if found is not None)
    if prefix:
        body = [unprefixed(fields, prefix) for fields in body]
    units, wiring, sizes, nets = Counter(), Counter(), set(), {port.upper() for port in ports}
    for fields in body:
        nets.update(element_nets(fields))
        plates = mim_plates(fields)
        if plates is not None:
            top, other = plates if plates[0] in TOPS else plates[::-1]
            if top not in TOPS or top == other:
                continue
            units[(top, other)] += 1
            params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            sizes.add((params.get("w"), params.get("l")))
        elif fields[0][0].lower() == "c":
            first, second = fields[1].upper(), fields[2].upper()
            if first != second:
                wiring[frozenset((first, second))] += parse_value(fields[3])
    if len(sizes) != 1:
        raise NetlistError(f"array units of {len(sizes)} sizes in {name}")

    pieces = sorted(net for net in nets if re.fullmatch(r"(TOP[PN]|B[PN][0-8])__\S+", net))
    if pieces:
        raise NetlistError(f"{name} splits the array's plates into resistance pieces ({pieces[0]} and others), "
                           "which this reader does not join")
    plates = {node for pair in units for node in pair if node in TOPS or own_top(node)}
    wired = set().union(*wiring) if wiring else set()
    bare = sorted(plates - wired)
    if bare:
        raise NetlistError(f"no wiring capacitance on {', '.join(bare)} in {name}: "
                           "a schematic array, not an extraction")
    return Capacitors(units, wiring, sizes.pop(), frozenset(nets))


@dataclass
class Array:
    units: Counter
    loads: Counter
    size: tuple
    coupling: Counter
    top: dict
    control: dict

    def group_units(self, side):
        return [self.units.get(f"B{side}{group}", 0) for group in range(GROUPS)]

    def bottom_parasitic_per_conversion(self):
        """Each group's plate goes up on one side a conversion, so this is the mean of the two sides."""
        return sum(0.5 * (self.loads.get(f"BP{group}", 0.0) + self.loads.get(f"BN{group}", 0.0))
                   for group in range(GROUPS))

    def top_coupling_per_unit(self):
        """Wiring capacitance between each side's top plate and its own bottom plates, a unit."""
        grouped = sum(count for node, count in self.units.items() if own_top(node))
        return sum(self.coupling.values()) / grouped

    def top_parasitic(self, top):
        """Wiring on a top plate to anything but its own side's bottom plates."""
        return sum(value for node, value in self.top[top].items() if own_top(node) != top)


def control_coupling(top, nets):
    """Wiring from each clocked or data net of the core to each top plate, by (net, top).

    None when the array's subcircuit holds none of those nets, as the array's
    own extraction does. A core that holds some of them must hold them all, so
    that a net named otherwise is not passed over.
    """
    names = CONTROL + GATE_DRIVE
    if not any(net in nets for net in CONTROL):
        return None
    missing = [net for net in names if net not in nets]
    if missing:
        raise NetlistError(f"the core's netlist has no net {', '.join(missing)}")
    return {(net, plate): top[plate].get(net, 0.0) for net in names for plate in TOPS}


def worst_coupling(coupling, nets=None):
    """The largest coupling as (farads, net, top plate) from any of nets, or from
    every net when none are given, the first where two are equal."""
    if nets is not None:
        coupling = {key: value for key, value in coupling.items() if key[0] in nets}
    if not coupling:
        raise NetlistError("no coupling to take the worst of")
    (net, plate), value = max(coupling.items(), key=lambda item: abs(item[1]))
    return value, net, plate


def book(found):
    """Units on each bottom-plate node, and the array's wiring booked as weight or load.

    A schematic holds only MIM units. An extracted array adds capacitors
    between any two nodes, and each is booked either as coupling between a
    top plate and its own side's bottom plates (part of the weights) or as a
    load on every bottom plate it touches. Every capacitor on a top plate is
    kept by the node at its other end too.
    """
    by_bottom, loads, coupling = Counter(), Counter(), Counter()
    top = {plate: Counter() for plate in TOPS}
    for (_, plate), count in found.units.items():
        by_bottom[plate] += count
    for pair, value in found.wiring.items():
        first, second = sorted(pair)
        for plate, other in ((first, second), (second, first)):
            if plate in TOPS:
                top[plate][other] += value
        if own_top(first) == second or own_top(second) == first:
            coupling[first if second.startswith("TOP") else second] += value
            continue
        for node in pair:
            if own_top(node):
                loads[node] += value
    return Array(by_bottom, loads, found.size, coupling, top, control_coupling(top, found.nets))


def array_weights(text):
    return book(array_capacitors(text))


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def parse_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a value: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
