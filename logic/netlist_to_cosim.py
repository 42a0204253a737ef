#!/usr/bin/env python3
"""Split the Yosys netlist of tousar_sar into kit cells at its analog boundary and an Icarus model of the rest."""

import argparse
import pathlib
import re
import sys

import netlist_to_spice as spice

BOUNDARY_PORTS = ["SAMPLE", "CLKC"] + [f"UP{i}" for i in range(9)] + [f"DN{i}" for i in range(9)]
COMPARATOR = "CMP"
INPUT_PORTS = ["CLK", "RST_N", "TEST_EN", "SCAN_EN", "SCAN_IN", "CMP"]
OUTPUT_PORTS = [port for port in spice.PORTS if port not in INPUT_PORTS + ["VDD", "VSS"]]
INPUT_TRANSITION_NS = 0.1
SMALLEST_DELAY_NS = 0.001
VECTOR_BITS = 32
MODEL_PATH = "$ROOT/build/logic/tousar_sar_cosim.vvp"


# Liberty timing

def cell_block(liberty_text, cell):
    start = liberty_text.find(f'cell ("{cell}")')
    if start < 0:
        raise spice.NetlistError(f"Liberty has no cell {cell}")
    depth = 0
    for match in re.finditer(r"[{}]", liberty_text[start:]):
        depth += 1 if match.group() == "{" else -1
        if depth == 0:
            return liberty_text[start:start + match.end()]
    raise spice.NetlistError(f"Liberty cell {cell} is not closed")


def groups(text, keyword):
    """(argument, body) of each group KEYWORD (...) { ... } at the top level of TEXT's body."""
    found = []
    for match in re.finditer(rf"\b{keyword}\s*\(\s*\"?([^\")]*)\"?\s*\)\s*{{", text):
        depth, position = 1, match.end()
        while depth:
            brace = re.compile(r"[{}]").search(text, position)
            if not brace:
                raise spice.NetlistError(f"Liberty group {keyword} ({match.group(1)}) is not closed")
            depth += 1 if brace.group() == "{" else -1
            position = brace.end()
        found.append((match.group(1), text[match.end():position - 1]))
    return found


def numbers(text):
    return [float(value) for value in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", text)]


def table(body):
    """(index_1, index_2, rows) of a Liberty table."""
    first = re.search(r'index_1\s*\("([^"]*)"\)', body)
    second = re.search(r'index_2\s*\("([^"]*)"\)', body)
    values = re.search(r"values\s*\(([^;]*)\)\s*;", body, re.DOTALL)
    if not (first and second and values):
        raise spice.NetlistError("a Liberty table lacks index_1, index_2 or values")
    rows = [numbers(row) for row in re.findall(r'"([^"]*)"', values.group(1))]
    index_1, index_2 = numbers(first.group(1)), numbers(second.group(1))
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise spice.NetlistError("a Liberty table's values do not match its indices")
    return index_1, index_2, rows


def interpolate(index_1, index_2, rows, x, y):
    def bracket(index, value):
        for i in range(len(index) - 1):
            if value <= index[i + 1] or i == len(index) - 2:
                return i, (value - index[i]) / (index[i + 1] - index[i])
        return 0, 0.0

    i, u = bracket(index_1, x)
    j, v = bracket(index_2, y)
    low = rows[i][j] + v * (rows[i][j + 1] - rows[i][j])
    high = rows[i + 1][j] + v * (rows[i + 1][j + 1] - rows[i + 1][j])
    return low + u * (high - low)


class Liberty:
    def __init__(self, text):
        self.text = text
        self.cells = {}

    def cell(self, name):
        if name not in self.cells:
            pins = {}
            for pin, body in groups(cell_block(self.text, name), "pin"):
                direction = re.search(r'\bdirection\s*:\s*"?(\w+)"?', body)
                capacitance = re.search(r"(?<!\w)capacitance\s*:\s*([-+\d.eE]+)", body)
                arcs = {}
                for _, timing in groups(body, "timing"):
                    related = re.search(r'related_pin\s*:\s*"?(\w+)"?', timing)
                    tables = {kind: table(inner) for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
                              for _, inner in groups(timing, kind)[:1]}
                    if related and len(tables) == 4:
                        arcs[related.group(1)] = tables
                pins[pin] = {"direction": direction.group(1) if direction else None,
                             "capacitance": float(capacitance.group(1)) if capacitance else 0.0,
                             "arcs": arcs}
            if not pins:
                raise spice.NetlistError(f"Liberty gives no pins for {name}")
            self.cells[name] = pins
        return self.cells[name]

    def direction(self, cell, pin):
        found = self.cell(cell).get(pin)
        if not found or not found["direction"]:
            raise spice.NetlistError(f"Liberty gives no direction for pin {pin} of {cell}")
        return found["direction"]

    def capacitance_pf(self, cell, pin):
        return self.cell(cell)[pin]["capacitance"]

    def arc(self, cell, output, related, load_pf):
        """Rise and fall delay and rise and fall transition in ns of one timing arc."""
        tables = self.cell(cell)[output]["arcs"].get(related)
        if tables is None:
            return None
        return {kind: interpolate(*tables[kind], INPUT_TRANSITION_NS, load_pf) for kind in tables}

    def arcs(self, cell, output, load_pf):
        return [self.arc(cell, output, related, load_pf) for related in self.cell(cell)[output]["arcs"]]


# Split

class Net:
    def __init__(self, node):
        self.node = node
        self.driver = None
        self.loads = []

    def spice_loads(self, boundary):
        return [load for load in self.loads if load[0] in boundary]

    def icarus_loads(self, boundary):
        return [load for load in self.loads if load[0] not in boundary]


def connect(netlist_path, liberty):
    ports, widths, instances, aliases = spice.read_netlist(pathlib.Path(netlist_path).read_text())
    nodes = spice.build_nets(ports, widths, instances, aliases)
    nets, pin_nodes = {}, {}
    for index, (cell, name, pins) in enumerate(instances):
        for pin, bit in pins.items():
            pin_nodes[index, pin] = nodes[bit]
            net = nets.setdefault(nodes[bit], Net(nodes[bit]))
            if liberty.direction(cell, pin) == "output":
                if net.driver is not None:
                    raise spice.NetlistError(f"net {net.node} has two drivers")
                net.driver = (index, pin)
            else:
                net.loads.append((index, pin))
    for port in INPUT_PORTS:
        if port in nets and nets[port].driver is not None:
            raise spice.NetlistError(f"input {port} is driven inside the block")
    for port in OUTPUT_PORTS:
        if port not in nets or nets[port].driver is None:
            raise spice.NetlistError(f"output {port} has no driver")
    return instances, nets, pin_nodes


def boundary_cells(instances, nets):
    """Cells kept as transistors: the drivers of the analog block's inputs and every load of CMP."""
    kept = {nets[port].driver[0] for port in BOUNDARY_PORTS}
    kept |= {index for index, _ in nets[COMPARATOR].loads}
    for port in BOUNDARY_PORTS:
        cell, name, pins = instances[nets[port].driver[0]]
        if port != "CLKC" and "CLK" not in pins:
            raise spice.NetlistError(f"{port} is driven by {name} ({cell}), which is not a register")
    return kept


def net_load_pf(net, instances, liberty):
    pins = sum(liberty.capacitance_pf(instances[index][0], pin) for index, pin in net.loads)
    wire = (spice.WIRE_BASE_FF + spice.WIRE_PER_FANOUT_FF * len(net.loads)) * 1e-3
    return pins + wire


def output_load(instances, nets, liberty, index, output):
    for net in nets.values():
        if net.driver == (index, output):
            return net_load_pf(net, instances, liberty)
    return spice.WIRE_BASE_FF * 1e-3


def vectors(names, prefix):
    """Split NAMES into vectors of at most VECTOR_BITS bits, as [(vector, [names])]."""
    return [(f"{prefix}{number}", names[start:start + VECTOR_BITS])
            for number, start in enumerate(range(0, len(names), VECTOR_BITS))]


def ns(value):
    return f"{max(value, SMALLEST_DELAY_NS):.4g}n"


def split(netlist_path, liberty_path, extracted_dir, script_name="logic/netlist_to_cosim.py"):
    """Return (boundary SPICE, co-simulation SPICE, Verilog) texts."""
    liberty = Liberty(pathlib.Path(liberty_path).read_text())
    instances, nets, pin_nodes = connect(netlist_path, liberty)
    boundary = boundary_cells(instances, nets)
    header = f"Generated by {script_name} from {netlist_path}; edit the RTL, not this file"

    # Nets that cross
    into_icarus, from_icarus = [], []
    for node, net in sorted(nets.items()):
        in_spice = net.driver is None or net.driver[0] in boundary
        if in_spice and net.icarus_loads(boundary):
            into_icarus.append(net)
        if not in_spice and (net.spice_loads(boundary) or node in OUTPUT_PORTS):
            from_icarus.append(net)
    if nets[COMPARATOR].icarus_loads(boundary):
        raise spice.NetlistError("a cell in Icarus loads CMP")
    for net in from_icarus:
        if net.node in BOUNDARY_PORTS:
            raise spice.NetlistError(f"Icarus would drive {net.node}, an input of an analog block")

    # Boundary subcircuit
    views = {instances[index][0]: spice.read_subcircuit(pathlib.Path(extracted_dir) / f"{instances[index][0]}.spice",
                                                        instances[index][0])
             for index in boundary}
    boundary_nodes = sorted({net.node for net in nets.values()
                             if net.driver and net.driver[0] in boundary or net.spice_loads(boundary)})
    boundary_ports = [port for port in spice.PORTS if port in boundary_nodes]
    boundary_ports += [node for node in boundary_nodes if node not in boundary_ports]
    boundary_ports += ["VDD", "VSS"]
    lines, open_count = [], 0
    for index in sorted(boundary, key=lambda index: spice.instance_name(instances[index][1], instances[index][0])):
        cell, name, pins = instances[index]
        order, _ = views[cell]
        connections = []
        for pin in order:
            if pin in spice.SUPPLIES:
                connections.append(spice.SUPPLIES[pin])
            elif pin in pins:
                connections.append(pin_nodes[index, pin])
            elif liberty.direction(cell, pin) == "output":
                open_count += 1
                connections.append(f"open{open_count}")
            else:
                raise spice.NetlistError(f"{name}: pin {pin} of {cell} is not mapped")
        lines.append(f"{spice.instance_name(name, cell)} {' '.join(connections)} {cell}")
    loads = []
    for node in boundary_nodes:
        net = nets[node]
        if net.driver is None or net.driver[0] in boundary:
            farads = (spice.WIRE_BASE_FF + spice.WIRE_PER_FANOUT_FF * len(net.loads)) * 1e-15
            loads.append(f"Cwire_{node} {node} VSS {farads:.3g}")
    boundary_text = "\n".join([
        f"* {header}",
        "* Cells of tousar_sar kept as transistors where the logic meets an analog block.",
        "* Icarus runs the rest. Every net that a cell here drives has the whole netlist's wire load.",
        "",
        f".subckt tousar_sar_boundary {' '.join(boundary_ports)}",
        *lines,
        "",
        *loads,
        ".ends tousar_sar_boundary",
        "",
        *[views[cell][1].rstrip() + "\n" for cell in sorted(views)],
    ])

    # Co-simulated subcircuit
    inputs = [net.node for net in into_icarus]
    outputs = [net.node for net in from_icarus]
    input_vectors, output_vectors = vectors(inputs, "from_spice"), vectors(outputs, "to_spice")
    registers = [index for index, (cell, _, pins) in enumerate(instances)
                 if index not in boundary and "CLK" in pins and "D" in pins]
    for index in registers:
        cell, name, pins = instances[index]
        outputs_of = [pin for pin in pins if liberty.direction(cell, pin) == "output"]
        if not any(liberty.arc(cell, pin, "CLK", 0.0) for pin in outputs_of):
            raise spice.NetlistError(f"{name} ({cell}) has no timing arc from CLK")
    if not registers:
        raise spice.NetlistError("Icarus runs no register")
    clock_to_output = min(
        (arc["cell_rise"] + arc["cell_fall"]) / 2
        for index in registers
        for pin in instances[index][2] if liberty.direction(instances[index][0], pin) == "output"
        for arc in [liberty.arc(instances[index][0], pin, "CLK", output_load(instances, nets, liberty, index, pin))]
        if arc is not None)

    cosim = [
        f"* {header}",
        "",
        "* The co-simulated tousar_sar, with the same ports as the whole netlist",
        f".subckt tousar_sar_cosim {' '.join(spice.PORTS)}",
        f"Xboundary {' '.join(boundary_ports)} tousar_sar_boundary",
        "",
        "* Icarus model of the remaining cells",
        "* d_cosim in ngspice 45 loses an output change when another output changes within the same",
        "* time step, so its own delay is the smallest and the cells' delays sit in buffers behind it.",
        f"Alogic [{' '.join(f'digital_{node}' for node in inputs)}]",
        f"+ [{' '.join(f'digital_{node}' for node in outputs)}] tousar_sar_icarus",
        f".model tousar_sar_icarus d_cosim simulation=\"ivlng\" sim_args=[\"{MODEL_PATH}\"] delay={ns(SMALLEST_DELAY_NS)}",
        "",
        "* Into Icarus",
        "* Every bridge takes the smallest delay, so that the inputs seen at one time point reach Icarus",
        "* together, and each evaluation's outputs are out before the next input arrives.",
        "* The capacitor stands for the input pins of the cells in Icarus.",
    ]
    for net in into_icarus:
        farads = sum(liberty.capacitance_pf(instances[index][0], pin) for index, pin in net.icarus_loads(boundary))
        cosim.append(f"Ainto_{net.node} [{net.node}] [digital_{net.node}] into_{net.node}")
        cosim.append(f".model into_{net.node} adc_bridge in_low={{vdd / 2}} in_high={{vdd / 2}}"
                     f" rise_delay={ns(SMALLEST_DELAY_NS)} fall_delay={ns(SMALLEST_DELAY_NS)}")
        cosim.append(f"Cpins_{net.node} {net.node} VSS {farads * 1e-12:.3g}")
    cosim += [
        "",
        "* Out of Icarus",
        "* Each buffer's delay and each bridge's edges are the delay and output transition of the cell",
        "* that drives the net (tt Liberty, at its load). A gate's delay adds the clock-to-output delay",
        "* of the fastest register, for the path in Icarus before it.",
    ]
    for net in from_icarus:
        index, pin = net.driver
        cell, name, _ = instances[index]
        arcs = [arc for arc in liberty.arcs(cell, pin, net_load_pf(net, instances, liberty)) if arc is not None]
        if not arcs:
            raise spice.NetlistError(f"{name} ({cell}) has no timing arc to {pin}")
        rise = sum(arc["rise_transition"] for arc in arcs) / len(arcs)
        fall = sum(arc["fall_transition"] for arc in arcs) / len(arcs)
        rise_delay = sum(arc["cell_rise"] for arc in arcs) / len(arcs)
        fall_delay = sum(arc["cell_fall"] for arc in arcs) / len(arcs)
        # Icarus runs its cells with no delay, so a gate's output also waits for the
        # register that starts its path. Without it, the boundary flip-flops' data moved
        # within their hold time at ss_cold.
        if "CLK" not in instances[index][2]:
            rise_delay += clock_to_output
            fall_delay += clock_to_output
        cosim.append(f"Adelay_{net.node} digital_{net.node} delayed_{net.node} delay_{net.node}")
        cosim.append(f".model delay_{net.node} d_buffer rise_delay={ns(rise_delay)} fall_delay={ns(fall_delay)}"
                     f" input_load=0")
        cosim.append(f"Afrom_{net.node} [delayed_{net.node}] [{net.node}] from_{net.node}")
        cosim.append(f".model from_{net.node} dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd / 2}}"
                     f" t_rise={ns(rise)} t_fall={ns(fall)}  $ {cell}")
    cosim += [".ends tousar_sar_cosim", ""]

    # Verilog
    verilog = [
        f"// {header}",
        "// Cells of tousar_sar that Icarus runs, and a wrapper with one port a vector for d_cosim.",
        "`timescale 1ns / 1ps",
        "",
        "module tousar_sar_icarus (",
        ",\n".join(f"  {'input ' if name in inputs else 'output'} {name}" for name in inputs + outputs),
        ");",
    ]
    internal = {node for (index, _), node in pin_nodes.items() if index not in boundary} - set(inputs + outputs)
    verilog += [f"  wire {node};" for node in sorted(internal)]
    for index, (cell, name, pins) in enumerate(instances):
        if index in boundary:
            continue
        connections = ", ".join(f".{pin}({pin_nodes[index, pin]})" for pin in pins)
        verilog.append(f"  {cell} {spice.instance_name(name, cell)} ({connections});")
    verilog += ["endmodule", ""]

    # Icarus hands d_cosim each port as 32 bits at most, so a wide side takes several
    # ports, which d_cosim joins in their order here.
    verilog += ["module tousar_sar_cosim ("]
    verilog.append(",\n".join([f"  input  [0:{len(names) - 1}] {vector}" for vector, names in input_vectors]
                              + [f"  output [0:{len(names) - 1}] {vector}" for vector, names in output_vectors]))
    verilog.append(");")
    bindings = [f".{name}({vector}[{bit}])" for vector, names in input_vectors + output_vectors
                for bit, name in enumerate(names)]
    verilog.append("  tousar_sar_icarus cells (" + ", ".join(bindings) + ");")
    verilog += ["endmodule", ""]

    return boundary_text, "\n".join(cosim), "\n".join(verilog)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--boundary", required=True, help="SPICE subcircuit of the cells kept as transistors")
    parser.add_argument("--cosim", required=True, help="SPICE subcircuit tousar_sar_cosim")
    parser.add_argument("--verilog", required=True, help="Verilog of the cells that Icarus runs")
    args = parser.parse_args(argv)
    try:
        texts = split(args.netlist, args.liberty, args.extracted)
    except (spice.NetlistError, OSError) as error:
        print(f"netlist_to_cosim: {error}", file=sys.stderr)
        return 1
    for path, text in zip((args.boundary, args.cosim, args.verilog), texts):
        pathlib.Path(path).write_text(text)
    print(f"wrote {args.boundary}, {args.cosim} and {args.verilog}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
