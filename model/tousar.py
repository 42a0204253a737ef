"""Error and energy model of the Tousar converter.

The array enters as the capacitance from each top plate to every node of the
netlist that sign-off simulates. A top plate floats after sampling, so moving
bottom plate x by dV moves it by C(top, x) dV / Ctop, where Ctop is everything
on the top plate, the comparator and sampling gate included. Every other block
enters through a figure of its own block run at the same corner.
"""

from collections import defaultdict
from dataclasses import dataclass, field, replace

import numpy as np

from tousar import cdac, energy, netlist
from tousar.convert import resolve

GROUPS = 9
BITS = 10
SIDES = "PN"
TOP = {"P": "TOPP", "N": "TOPN"}


class ModelError(ValueError):
    pass


def bottom(side, group):
    return f"B{side}{group}"


# Array

@dataclass
class Array:
    """Capacitance from each top plate to each node, in farads.

    PARASITIC is the extraction's wiring on each top plate to anything but its
    own side's bottom plates, and CONTROL the wiring from each clocked or data
    net of the core to each top plate, None for the array alone.
    """
    top: dict
    units: dict
    unit: float
    size: tuple
    bottom_parasitic: dict = field(default_factory=dict)
    parasitic: dict = field(default_factory=dict)
    control: dict = None

    def weight(self, side, group):
        return self.top[side].get(bottom(side, group), 0.0)

    def array_capacitance(self, side):
        return sum(self.top[side].values())

    def own(self, side):
        """The side's array: its units, the VCM unit among them, and its wiring to its own bottom plates."""
        return self.array_capacitance(side) - self.parasitic.get(side, 0.0)


def read_array(path, unit):
    """The array of the netlist at path, with every MIM unit worth unit farads."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"cannot read the array's netlist {path}: {error}") from error
    return parse_array(text, unit)


def parse_array(text, unit):
    try:
        found = netlist.array_capacitors(text)
    except netlist.NetlistError as error:
        raise ModelError(str(error)) from error
    return array_of(found, unit)


def array_of(found, unit):
    """The array of capacitors that netlist.array_capacitors found."""
    if not unit > 0:
        raise ModelError(f"unit capacitance must be positive, got {unit}")
    between = defaultdict(float, found.wiring)
    for pair, count in found.units.items():
        between[frozenset(pair)] += unit * count
    top = {side: defaultdict(float) for side in SIDES}
    for pair, value in between.items():
        for side in SIDES:
            if TOP[side] in pair and len(pair) == 2:
                (other,) = pair - {TOP[side]}
                top[side][other] += value

    for side in SIDES:
        missing = [group for group in range(GROUPS) if top[side].get(bottom(side, group), 0.0) <= 0]
        if missing:
            raise ModelError(f"side {side} has no capacitance to groups {missing}")
    try:
        booked = netlist.book(found)
    except netlist.NetlistError as error:
        raise ModelError(str(error)) from error
    counts = {side: [found.units.get((TOP[side], bottom(side, group)), 0) for group in range(GROUPS)]
              for side in SIDES}
    loads = {side: np.array([booked.loads.get(bottom(side, group), 0.0) for group in range(GROUPS)])
             for side in SIDES}
    parasitic = {side: booked.top_parasitic(TOP[side]) for side in SIDES}
    return Array({side: dict(top[side]) for side in SIDES}, counts, unit, found.size, loads, parasitic,
                 booked.control)


def drawn(array, sigma, rng):
    """One mismatch draw: each group's units vary by sigma a unit, independently."""
    top = {side: dict(array.top[side]) for side in SIDES}
    for side in SIDES:
        for group in range(GROUPS):
            count = array.units[side][group]
            top[side][bottom(side, group)] += array.unit * sigma * np.sqrt(count) * rng.standard_normal()
    return replace(array, top=top)


def unit_sigma(mismatch, width, length, shrink):
    """Relative sigma of one MIM unit: the kit's coefficient over the root of its drawn area."""
    return mismatch / np.sqrt((width + shrink) * (length + shrink))


# DAC steps

def plate_moves(array, group, decision, vref, vcm, extra):
    """Move of each top plate when group leaves VCM on a decision.

    Decision 1 takes the P plate to ground and the N plate to VREF, so the
    differential top-plate voltage falls.
    """
    target = {"P": 0.0 if decision else vref, "N": vref if decision else 0.0}
    moved = {}
    for side in SIDES:
        total = array.array_capacitance(side) + extra
        charge = sum(array.top[side].get(bottom(plate, group), 0.0) * (target[plate] - vcm)
                     for plate in SIDES)
        moved[side] = charge / total
    return moved


def step(array, group, decision, vref, vcm, extra):
    """Differential top-plate step when group moves on a decision."""
    moved = plate_moves(array, group, decision, vref, vcm, extra)
    return moved["P"] - moved["N"]


def common_mode_step(array, group, decision, vref, vcm, extra):
    """Move of the comparator's input common mode, which Vcm-based switching holds still."""
    moved = plate_moves(array, group, decision, vref, vcm, extra)
    return 0.5 * (moved["P"] + moved["N"])


def steps(array, vref, vcm, extra):
    """Step of each group on each decision, as [group][decision]."""
    return np.array([[step(array, group, decision, vref, vcm, extra) for decision in (0, 1)]
                     for group in range(GROUPS)])


def fit_extra(array, measured, vref, vcm):
    """Capacitance beyond the array on each top plate that gives the measured steps.

    MEASURED holds the magnitudes of the group steps, [group][decision].
    """
    measured = np.asarray(measured, dtype=float)
    target = measured.sum()

    def total(extra):
        return np.abs(steps(array, vref, vcm, extra)).sum()

    low, high = -0.5 * array.array_capacitance("P"), 2.0 * array.array_capacitance("P")
    if not total(high) < target < total(low):
        raise ModelError(f"measured steps ({target:.4g} V in all) outside the array's reach")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if total(middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def top_plate_figures(array, extra):
    """Each side's top-plate parasitic in fF and in percent of its array, and the coupling of
    each clocked or data wire to each top plate with the worst of them.

    The whole parasitic adds the fitted EXTRA to the extraction's wiring. The
    worst coupling of a clocked or data wire comes as a figure and a line that
    names the net, and the array alone gives a line saying so instead. The
    sampling gate's own drive moves only at the sampling edges, where its
    coupling is part of the gate's injection, so it is printed apart.
    """
    figures = {}
    for side in SIDES:
        name, parasitic, own = side.lower(), array.parasitic[side], array.own(side)
        figures[f"top_plate_parasitic_extracted_{name}_ff"] = 1e15 * parasitic
        figures[f"top_plate_parasitic_extracted_{name}_pct"] = 100 * parasitic / own
        figures[f"top_plate_parasitic_{name}_pct"] = 100 * (parasitic + extra) / own
    if array.control is None:
        return figures, "top-plate coupling: the array's netlist holds no clocked or data net of the core"
    for (net, plate), value in sorted(array.control.items()):
        if net in netlist.CONTROL:
            figures[f"top_plate_coupling_{net.lower()}_{plate.lower()}_ff"] = 1e15 * value
    value, net, plate = netlist.worst_coupling(array.control, netlist.CONTROL)
    figures["top_plate_coupling_worst_ff"] = 1e15 * value
    drive, drive_net, drive_plate = netlist.worst_coupling(array.control, netlist.GATE_DRIVE)
    figures["top_plate_gate_drive_coupling_ff"] = 1e15 * drive
    return figures, (f"top-plate coupling: worst from {net} to {plate}, "
                     f"and from the gate's drive {drive_net} to {drive_plate}")


def full_scale(dac):
    """The converter's own full scale, half the differential range, in volts."""
    magnitudes = np.abs(dac).mean(axis=1)
    return float(magnitudes.sum() + magnitudes[0])


# Conversion

def convert(sampled, dac, threshold, noise=0.0, rng=None):
    """Codes and resolved codes of sampled differential inputs.

    Each decision is the residue against the threshold, plus comparator noise
    of the given rms when an rng is given. The code is resolved from the
    residue before the last decision as the transistor bench resolves it.
    """
    sampled = np.atleast_1d(np.asarray(sampled, dtype=float))
    residue = sampled.copy()
    codes = np.zeros(sampled.size, dtype=int)
    last = np.zeros(sampled.size)
    unit = np.ones(sampled.size)
    for index in range(BITS):
        bit = BITS - 1 - index
        if bit == 0:
            last = residue.copy()
        seen = residue
        if rng is not None and noise > 0:
            seen = residue + noise * rng.standard_normal(residue.size)
        decision = (seen > threshold).astype(int)
        codes |= decision << bit
        if bit > 0:
            moved = dac[bit - 1][decision]
            if bit == 1:
                unit = np.abs(moved)
            residue = residue + moved
    return codes, resolve(codes, last, unit, threshold)


def ideal_code(vid, vref):
    """Code position of an ideal converter with the nominal LSB, centres on integers."""
    return np.asarray(vid) / (vref / 512) + 511.5


def code_errors(vid, sampled, dac, threshold, vref):
    """Resolved code less the ideal code of each applied input."""
    _, resolved = convert(sampled, dac, threshold)
    return resolved - ideal_code(vid, vref)


# Sampling

def sampled_value(coefficients, vid, slope=0.0, slope_coefficients=(0.0,)):
    """Held differential value: a polynomial in the input plus terms in its slope."""
    vid = np.asarray(vid, dtype=float)
    value = np.polynomial.polynomial.polyval(vid, coefficients)
    return value + np.asarray(slope) * np.polynomial.polynomial.polyval(vid, slope_coefficients)


def fit_sampling(vid, held, degree=3):
    vid = np.asarray(vid, dtype=float)
    if vid.size <= degree:
        raise ModelError(f"{vid.size} points cannot fit a polynomial of degree {degree}")
    return np.polynomial.polynomial.polyfit(vid, held, degree)


# Noise

BOLTZMANN = 1.380649e-23


def sampled_charge_noise(held_p, held_n, celsius):
    """Differential rms of the charge frozen on the top plates at the sampling edge.

    Each top plate keeps kT·C of charge variance, where C is its capacitance
    with the bottom plates held, so the held difference varies by
    kT/Cp + kT/Cn.
    """
    if held_p <= 0 or held_n <= 0:
        raise ModelError(f"held top-plate capacitances must be positive, got {held_p} and {held_n}")
    kelvin = celsius + 273.15
    return float(np.sqrt(BOLTZMANN * kelvin * (1 / held_p + 1 / held_n)))


def decision_noise(comparator, bounce):
    """Noise of each decision: the comparator's own and the array's bounce, uncorrelated."""
    return float(np.hypot(comparator, bounce))


def code_moves(code, dac):
    """Sum of the group moves that a code's decisions make."""
    return sum(dac[group][(code >> (group + 1)) & 1] for group in range(GROUPS))


def centre_inputs(codes, dac, held):
    """Inputs whose held values end each code's moves half a unit step from zero.

    That is the code's centre on the model's own DAC, so a conversion forced to
    the code ends near balance. HELD is the held value as a polynomial in the
    input, inverted by Newton steps.
    """
    unit = float(np.abs(dac[0]).mean())
    targets = np.array([(0.5 if code & 1 else -0.5) * unit - code_moves(code, dac) for code in codes])
    inputs = targets.copy()
    derivative = np.polynomial.polynomial.polyder(held)
    for _ in range(8):
        inputs -= (np.polynomial.polynomial.polyval(inputs, held) - targets) / \
            np.polynomial.polynomial.polyval(inputs, derivative)
    return inputs


def bend(coefficients, span, vref):
    """Distance of a transfer from its endpoint line at half its span each way, in LSB.

    The larger of the two, at a quarter and three quarters of full scale when
    SPAN is the full-scale input.
    """
    ends = np.polynomial.polynomial.polyval([-span, span], coefficients)
    middle = np.array([-span / 2, span / 2])
    line = ends[0] + (ends[1] - ends[0]) * (middle + span) / (2 * span)
    found = np.polynomial.polynomial.polyval(middle, coefficients) - line
    return float(np.max(np.abs(found)) / (vref / 512))


# Linearity and spectrum

def transition_steps(dac):
    """Differential weight of each group, LSB group first, for the transition levels."""
    return [float(np.abs(dac[group]).mean()) for group in range(GROUPS)]


def dnl_draws(array, sigma, vref, vcm, extra, draws=200, seed=1):
    """Worst DNL magnitude of each of a number of seeded mismatch draws."""
    rng = np.random.default_rng(seed)
    worst = []
    for _ in range(draws):
        dac = steps(drawn(array, sigma, rng), vref, vcm, extra)
        _, magnitude, _ = cdac.dnl(transition_steps(dac))
        worst.append(magnitude)
    return np.array(worst)


def replay_draw(array, sigma, index, seed=1):
    """Draw number index of the sequence that dnl_draws makes with the same seed."""
    rng = np.random.default_rng(seed)
    for _ in range(index):
        drawn(array, sigma, rng)
    return drawn(array, sigma, rng)


def linearity(array, vref, vcm, extra):
    """DNL and INL of every inner code, in LSB, against the endpoint line."""
    values, _, _ = cdac.dnl(transition_steps(steps(array, vref, vcm, extra)))
    return np.array(values), np.cumsum(values)


def coherent_sine(amplitude, cycles=2039, points=4096):
    """Input and its slope at each sample, the slope in volts a sample period."""
    phase = 2 * np.pi * cycles * np.arange(points) / points
    return amplitude * np.sin(phase), amplitude * 2 * np.pi * cycles / points * np.cos(phase)


def sndr(codes, cycles=2039):
    """SNDR in dB of a coherent record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    if not 0 < cycles < spectrum.size - 1:
        raise ModelError(f"signal bin {cycles} outside a record of {codes.size}")
    signal = spectrum[cycles]
    noise = spectrum[1:].sum() - signal
    if noise <= 0:
        raise ModelError("a record with no noise or distortion")
    return float(10 * np.log10(signal / noise))


# VREF energy

def vref_energy(unit, bottom_parasitic, vref, vcm):
    """Mean VREF energy a conversion.

    The array takes 170.2 Cu VREF^2 with VCM at half VREF, and each group's
    plate that goes up charges its bottom-plate parasitic from VCM to VREF.
    """
    return energy.closed_form_ideal(BITS) * unit * vref ** 2 + vref * (vref - vcm) * bottom_parasitic


def dnl_systematic(array, vref, vcm, extra):
    """DNL of the array as drawn, without mismatch."""
    return cdac.dnl(transition_steps(steps(array, vref, vcm, extra)))


def agreement(vid, transistors, predicted, vref):
    """Largest difference between the model's and the transistors' code errors.

    Each error is a resolved code less the ideal code of its applied input, so
    gain and offset count.
    """
    vid = np.asarray(vid, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if not vid.size or vid.size != transistors.size or vid.size != predicted.size:
        raise ModelError("need one transistor and one model code for each input")
    if not (np.all(np.isfinite(transistors)) and np.all(np.isfinite(predicted))):
        raise ModelError("codes that are not finite")
    errors = transistors - ideal_code(vid, vref)
    model_errors = predicted - ideal_code(vid, vref)
    return float(np.max(np.abs(model_errors - errors))), errors, model_errors
