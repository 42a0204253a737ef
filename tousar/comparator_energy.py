"""Energy split of one comparator decision, from the waveforms of benches/comparator_energy.sp."""

import os
import sys
from pathlib import Path

import numpy as np

from tousar.netlist import NetlistError, subcircuit
from tousar.waves import WaveformError, at, charge, load_wrdata, trace

PERIOD = 416.67e-9
INSTANCE = "xdut"
# the deck's nodes on the comparator's ports, in port order
PORT_NODES = ["inp", "inn", "clkc", "outp", "outn", "vdd", "vss"]
PLATE = 4.7e-12

# devices of each part, as the schematic has them; a drawing may split a
# device into fingers, which count as a whole number of devices
EXPECTED = {"tail_switch": 1, "latch_pmos": 2, "tail_reset": 1, "drains_reset": 2,
            "outputs_reset": 2, "cross_nmos": 2, "nor_nmos": 4}


class EnergyError(ValueError):
    pass


def roles(text, name="tousar_comparator"):
    """The comparator's devices by part, found by the nets each joins.

    Each entry is (vector of the channel current, net the charge leaves, net it
    enters). Shorted dummies and the devices that no part names are left out.
    """
    ports, body = subcircuit(text, name)
    ports = [port.upper() for port in ports]
    found = {part: [] for part in EXPECTED}
    for fields in body:
        if not fields[0].lower().startswith("x") or len(fields) < 6 or "fet" not in fields[5].lower():
            continue
        device, model = fields[0].lower(), fields[5].lower()
        drain, gate, source = (net.upper() for net in fields[1:4])
        if drain == gate == source:
            continue
        ends = {drain, source}
        vector = f"@m.{INSTANCE}.{device}.m{model}[id]"
        if "pfet" in model:
            if gate == "CLKC" and "VDD" in ends:
                part = "tail_switch"
            elif gate in ("OA", "OB") and "VDD" in ends:
                part = "latch_pmos"
            else:
                continue
            found[part].append((vector, "VDD", (ends - {"VDD"}).pop()))
            continue
        if "VSS" not in ends:
            continue
        other = (ends - {"VSS"}).pop()
        if "lvt" in model:
            part = "cross_nmos"
        elif gate == "CLKC":
            part = {"TAIL": "tail_reset", "DP": "drains_reset", "DN": "drains_reset",
                    "OA": "outputs_reset", "OB": "outputs_reset"}.get(other)
        elif other in ("OUTP", "OUTN"):
            part = "nor_nmos"
        else:
            part = None
        if part is None:
            raise EnergyError(f"{fields[0]} joins {other} to VSS and is no part of the split")
        found[part].append((vector, other, "VSS"))
    for part, count in EXPECTED.items():
        if not found[part] or len(found[part]) % count:
            raise EnergyError(f"{len(found[part])} devices found for {part}, a multiple of {count} expected")
    return ports, found


def node(ports, net):
    if net in ports:
        return PORT_NODES[ports.index(net)]
    return f"{INSTANCE}.{net.lower()}"


def split(waves, ports, parts):
    """The figures of the split, as the bench prints them."""
    time = trace(waves, "time")
    supply = trace(waves, "vdd")[0]

    def voltage(net):
        return np.zeros_like(time) if net == "VSS" else trace(waves, node(ports, net))

    def flow(part):
        # ngspice gives the channel current positive in whichever direction
        # the channel conducts, so each is signed by its own voltage.
        total = np.zeros_like(time)
        for vector, leaves, enters in parts[part]:
            across = voltage(leaves) - voltage(enters)
            total += trace(waves, vector) * across / (np.abs(across) + 1e-12)
        return total

    start = 1.5 * PERIOD - 5e-9
    reset = 2 * PERIOD
    stop = 2.5 * PERIOD - 5e-9
    late = reset - 1e-9
    if at(time, trace(waves, "outp"), late) < supply / 2:
        raise EnergyError("the +0.23 mV decision went low")

    # Terminals
    ivdd = -trace(waves, "vdd#branch")
    ivss = trace(waves, "vvss#branch")
    iclock = -trace(waves, "vclk#branch")
    iinputs = -trace(waves, "vinp#branch") - trace(waves, "vinn#branch")
    q_vdd = charge(time, ivdd, start, stop)
    q_vss = charge(time, ivss, start, stop)
    q_clock = charge(time, iclock, start, stop)
    q_inputs = charge(time, iinputs, start, stop)

    # Ways in from VDD and out to VSS
    q = {part: charge(time, flow(part), start, stop) for part in EXPECTED}
    q_gates_lent = charge(time, iinputs, start, reset)
    q_gates_returned = charge(time, iinputs, reset, stop)
    q_clock_rise = charge(time, iclock, reset, reset + 10e-9)

    tail_end = at(time, voltage("TAIL"), late)
    winner = max(at(time, voltage("OA"), late), at(time, voltage("OB"), late))
    input_v = at(time, trace(waves, "inp"), late)

    scale = supply * 1e12
    figures = {"energy_pj": q_vdd * scale,
               "in_tail_switch_pj": q["tail_switch"] * scale,
               "in_latch_pmos_pj": q["latch_pmos"] * scale}
    figures["in_vdd_other_pj"] = figures["energy_pj"] - figures["in_tail_switch_pj"] - figures["in_latch_pmos_pj"]
    figures.update({
        "pair_gates_pj": q_gates_returned * scale,
        "tail_drains_own_pj": (q["tail_reset"] + q["drains_reset"] - q_gates_returned) * scale,
        "latch_nodes_pj": q["outputs_reset"] * scale,
        "cross_nmos_pj": q["cross_nmos"] * scale,
        "sr_latch_pj": q["nor_nmos"] * scale,
    })
    figures["out_vss_other_pj"] = q_vss * scale - sum(figures[key] for key in (
        "pair_gates_pj", "tail_drains_own_pj", "latch_nodes_pj", "cross_nmos_pj", "sr_latch_pj"))
    figures.update({
        "gates_lent_pj": -q_gates_lent * scale,
        "balance_pj": (q_vdd + q_clock + q_inputs - q_vss) * scale,
        "clock_pj": q_clock_rise * scale,
        "pair_gate_cap_ff": q_gates_returned / 2 / (tail_end - input_v) * 1e15,
        "tail_drains_cap_ff": (q["tail_reset"] + q["drains_reset"] - q_gates_returned) / tail_end * 1e15,
        "latch_node_cap_ff": q["outputs_reset"] / winner * 1e15,
        "sr_latch_charge_fc": q["nor_nmos"] * 1e15,
        "plate_kick_mv": q_gates_returned / 2 / PLATE * 1e3,
        "tail_end_v": tail_end,
        "winner_end_v": winner,
    })

    # The split must close on both sides
    energy = figures["energy_pj"]
    for key in ("in_vdd_other_pj", "out_vss_other_pj", "balance_pj"):
        if abs(figures[key]) > 0.02 * energy:
            raise EnergyError(f"the energy split leaves {figures[key]:.4g} pJ of {energy:.4g} pJ unaccounted ({key})")
    return figures


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "cells.spice").read_text()
        ports, parts = roles(text)
        figures = split(load_wrdata(folder / "energy.txt"), ports, parts)
    except (OSError, NetlistError, WaveformError, EnergyError) as error:
        print(f"error: {error}")
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
