"""Block runs of the model and the figures read from them."""

import os

import numpy as np

from model import spice
from model import tousar as model
from tousar import waves

CLOCK = 1 / 2.4e6
FIRST_EDGE = CLOCK / 2
FRAME = 12 * CLOCK
SETTLE_MARGIN = 5e-9

# inputs of the gain run's frames; decisions are all high in even frames
GAIN_INPUTS = (0.95, -0.95, 0.45, -0.45, 0.1, -0.1)


def evaluation_times(frame):
    """Times just before each of a frame's ten evaluations, as the convert bench reads them."""
    start = FIRST_EDGE + frame * FRAME
    return [start + (cycle + 0.5) * CLOCK - SETTLE_MARGIN for cycle in range(2, 12)]


def residues(data, frames):
    time = waves.trace(data, "time")
    difference = waves.trace(data, "v(xanalog.topp)") - waves.trace(data, "v(xanalog.topn)")
    return np.array([[float(waves.at(time, difference, when)) for when in evaluation_times(frame)]
                     for frame in range(frames)])


def gain_figures(data, inputs=GAIN_INPUTS, vref=1.2):
    """Held inputs and the magnitude of each group's step on each decision.

    Returns (held, measured) with measured[group][decision] averaged over the
    frames that took that decision.
    """
    table = residues(data, len(inputs))
    held = table[:, 0]
    moved = np.diff(table, axis=1)
    measured = np.zeros((model.GROUPS, 2))
    for decision in (0, 1):
        frames = [frame for frame in range(len(inputs)) if frame % 2 == 1 - decision]
        for index in range(model.GROUPS):
            group = model.GROUPS - 1 - index
            values = moved[frames, index]
            expected = -1 if decision else 1
            if np.any(np.sign(values) != expected):
                raise waves.WaveformError(f"group {group} moved against its decision {decision}")
            measured[group][decision] = float(np.mean(np.abs(values)))
    nominal = vref / 512 * 2 ** np.arange(model.GROUPS)
    ratio = measured.mean(axis=1) / nominal
    if np.any(ratio < 0.8) or np.any(ratio > 1.05):
        raise waves.WaveformError(f"group steps {measured.mean(axis=1)} far from nominal")
    return held, measured


def run_gain(vref, vcm):
    """The gain block run: held inputs, group steps and the unit capacitance."""
    inputs = {f"vid{frame}": value for frame, value in enumerate(GAIN_INPUTS)}
    log = spice.run("benches/model_gain.sp", "gain", inputs)
    unit = 1e-15 * spice.figure(spice.figures(log), "unit_capacitance_ff", "the gain run")
    folder = os.environ["SIGNOFF_DIR"]
    held, measured = gain_figures(waves.load_wrdata(os.path.join(folder, "gain.txt")), vref=vref)
    return {"inputs": np.array(GAIN_INPUTS), "held": held, "measured": measured, "unit": unit}


def run_threshold():
    """The comparator's threshold from its own block run, in volts."""
    log = spice.run("benches/comparator_offset.sp", "threshold")
    return 1e-3 * spice.figure(spice.figures(log), "offset_mv", "the threshold run")


def run_noise():
    """The comparator's input-referred noise from .noise, in volts rms (an estimate)."""
    log = spice.run("benches/comparator_noise.sp", "comparator_noise")
    return 1e-3 * spice.figure(spice.figures(log), "input_noise_mv", "the comparator noise run")


def run_ktc():
    """Top-plate noise of the kT/C run, in volts rms, and each top plate's held capacitance in farads.

    Returns (tracking, bounce, held_p, held_n): the differential noise with the
    gate on, the differential noise with the gate off from 1 kHz up (estimates
    from .noise), and the capacitance of TOPP and TOPN with the gate off.
    """
    found = spice.figures(spice.run("benches/model_ktc.sp", "ktc"))
    tracking, bounce = (1e-3 * spice.figure(found, name, "the kT/C run")
                        for name in ("tracking_noise_mv", "bounce_noise_mv"))
    held_p, held_n = (1e-15 * spice.figure(found, name, "the kT/C run") for name in ("top_p_ff", "top_n_ff"))
    return tracking, bounce, held_p, held_n


# Balance run: frames on the centres of codes that no bench converts, each with
# its ideal code's decisions forced
BALANCE_CODES = (20, 120, 230, 330, 440, 583, 693, 793, 903, 1003)
DQ_DELAY = 0.35e-9
EDGE = 0.2e-9


def balance_sources(inputs, codes, vdd, vcm):
    """Input and decision sources of the balance run, one frame a code.

    Bit g + 1 of a frame's code pulls group g's P plate down when set and up
    when clear, from R(11 - g) to the next R0, as the sequencer does.
    """
    if len(inputs) != len(codes):
        raise ValueError("one input for each code")
    lines = []
    for name, sign in (("inp", 1), ("inn", -1)):
        points = [f"0 {vcm + sign * inputs[0] / 2:.6g}"]
        for frame in range(1, len(inputs)):
            change = FIRST_EDGE - 6 * CLOCK + frame * FRAME
            points.append(f"{change:.6g} {vcm + sign * inputs[frame - 1] / 2:.6g}")
            points.append(f"{change + 10e-9:.6g} {vcm + sign * inputs[frame] / 2:.6g}")
        lines.append(f"V{name} {name}_source 0 pwl(" + " ".join(points) + ")")
    for group in range(model.GROUPS):
        for name, level in (("dn", 1), ("up", 0)):
            points = ["0 0"]
            for frame, code in enumerate(codes):
                if (code >> (group + 1)) & 1 != level:
                    continue
                start = FIRST_EDGE + frame * FRAME + (11 - group) * CLOCK + DQ_DELAY
                stop = FIRST_EDGE + (frame + 1) * FRAME + DQ_DELAY
                points += [f"{start:.6g} 0", f"{start + EDGE:.6g} {vdd:.6g}",
                           f"{stop:.6g} {vdd:.6g}", f"{stop + EDGE:.6g} 0"]
            lines.append(f"V{name}{group} {name}{group} 0 pwl(" + " ".join(points) + ")")
    return lines


def balanced_values(data, codes, dac):
    """Sampled value that each frame's conversion balances, in the model's own steps.

    The residue before the last decision is what the top plates hold once every
    group has moved, so the input that the model must take to end there is that
    residue less the model's own moves for the code.
    """
    final = residues(data, len(codes))[:, -1]
    unit = np.abs(dac[0]).mean()
    if np.any(np.abs(final) > 2 * unit):
        raise waves.WaveformError(f"residues {final} did not balance within two unit steps")
    return final - np.array([model.code_moves(code, dac) for code in codes])


def run_balance(inputs, codes, vcm, vdd):
    """Record of the balance run, each frame holding an input and forced to its code."""
    spice.run("benches/model_balance.sp", "balance", {"frames": len(codes)},
              sources=balance_sources(inputs, codes, vdd, vcm))
    return waves.load_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "balance.txt"))


# the sampling run's sine and frames
SINE_AMPLITUDE = 1.0998
SINE_CYCLES = 15
SINE_FRAMES = 32
SAMPLE_FALL = 2 * CLOCK + 0.35e-9 + 0.1e-9


def sine_at(when):
    """The sampling run's differential sine and its slope in volts a second."""
    frequency = SINE_CYCLES / SINE_FRAMES / FRAME
    phase = 2 * np.pi * frequency * np.asarray(when)
    return SINE_AMPLITUDE * np.sin(phase), SINE_AMPLITUDE * 2 * np.pi * frequency * np.cos(phase)


def sampling_figures(data, frames=SINE_FRAMES):
    """Held value as a polynomial in the input plus its slope times another.

    The held value is compared with the source's value at the gate's edge, and
    the rms of what the fit leaves is returned with the two polynomials.
    """
    time = waves.trace(data, "time")
    difference = waves.trace(data, "v(xanalog.topp)") - waves.trace(data, "v(xanalog.topn)")
    held = np.array([float(waves.at(time, difference, evaluation_times(frame)[0]))
                     for frame in range(frames)])
    value, slope = sine_at(FIRST_EDGE + np.arange(frames) * FRAME + SAMPLE_FALL)
    columns = [value ** power for power in range(4)] + [slope * value ** power for power in range(4)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), held - value, rcond=None)
    residual = held - value - np.column_stack(columns) @ coefficients
    polynomial = coefficients[:4] + np.array([0.0, 1.0, 0.0, 0.0])
    return polynomial, coefficients[4:], float(np.sqrt(np.mean(residual ** 2)))


def run_sampling():
    spice.run("benches/model_sampling.sp", "sampling")
    folder = os.environ["SIGNOFF_DIR"]
    return sampling_figures(waves.load_wrdata(os.path.join(folder, "sampling.txt")))
