"""Codes, resolved codes and endpoint-fit error of the converter's DC conversions."""

import os
import re
import sys

import numpy as np

from tousar import waves

CODES_DECK = os.path.join(os.path.dirname(__file__), "..", "benches", "nine_codes.sp")


def read_codes(path=CODES_DECK):
    """The nine codes in the order code0 .. code8, from the deck that the benches include."""
    with open(path) as handle:
        found = dict(re.findall(r"^\.param\s+code(\d)\s*=\s*(\d+)\s*$", handle.read(), re.MULTILINE))
    if sorted(found) != [str(index) for index in range(9)]:
        raise ValueError(f"{path}: expected .param code0 .. code8, found {sorted(found)}")
    return tuple(int(found[str(index)]) for index in range(9))


NINE_CODES = read_codes()
GOOD_TOLERANCE = 51
SETTLE_MARGIN = 5e-9


def nominal_vid(code, vref=1.2):
    return (code - 511.5) * vref / 512


def estimate_threshold(decisions):
    """Threshold between the largest residue decided low and the smallest decided high.

    DECISIONS holds (residue, bit) pairs. Returns (threshold, low, high, disagreeing),
    where disagreeing counts the decisions on the wrong side of the estimate, which
    is nonzero only when the two bounds cross.
    """
    residues = np.array([residue for residue, _ in decisions], dtype=float)
    bits = np.array([bit for _, bit in decisions], dtype=int)
    if residues.size == 0 or not np.all(np.isfinite(residues)):
        raise ValueError("no residues, or residues that are not finite")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("decisions must be 0 or 1")
    if not bits.any() or bits.all():
        raise ValueError("the threshold needs decisions of both senses")
    low = float(residues[bits == 0].max())
    high = float(residues[bits == 1].min())
    threshold = 0.5 * (low + high)
    disagreeing = int(np.sum((residues > threshold) != (bits == 1)))
    return threshold, low, high, disagreeing


def endpoint_error(values, inputs):
    """Largest distance of the inner points from the line through the outer two."""
    values = np.asarray(values, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if values.size < 3 or values.size != inputs.size:
        raise ValueError("need at least three points and one input for each")
    slope = (values[-1] - values[0]) / (inputs[-1] - inputs[0])
    line = values[0] + slope * (inputs - inputs[0])
    return float(np.max(np.abs(values[1:-1] - line[1:-1])))


def good_codes(codes, targets, tolerance=GOOD_TOLERANCE):
    """Conversions within tolerance of their target that also rise with their neighbours."""
    count = 0
    for index, (code, target) in enumerate(zip(codes, targets)):
        rises_from = index == 0 or code > codes[index - 1]
        rises_to = index == len(codes) - 1 or code < codes[index + 1]
        if abs(code - target) <= tolerance and rises_from and rises_to:
            count += 1
    return count


PLATES = ("v(xdut.xcore.topp)", "v(xdut.xcore.topn)")


def frames(data, nominal_step, plates=PLATES):
    """Code, residues before its ten decisions (D9 first) and unit step of each frame."""
    time = waves.trace(data, "time")
    clock = waves.trace(data, "v(clk)")
    high = 0.5 * (clock.max() + clock.min())
    if clock.max() - clock.min() < 0.5:
        raise waves.WaveformError("the clock does not toggle")
    rises = waves.crossings(time, clock, high, rising=True)
    falls = waves.crossings(time, clock, high, rising=False)
    period = np.median(np.diff(rises))

    eoc = waves.crossings(time, waves.trace(data, "v(eoc)"), high, rising=True)
    difference = waves.trace(data, plates[0]) - waves.trace(data, plates[1])
    bits = [waves.trace(data, f"v(dout{bit})") for bit in range(10)]

    result = []
    for end in eoc:
        frame_end = waves.last_before(rises, end + 0.25 * period)
        if end - frame_end > 0.25 * period:
            raise waves.WaveformError(f"EOC at {end} is not near a clock edge")
        evaluations = falls[falls < frame_end][-10:]
        if evaluations.size < 10 or frame_end - evaluations[0] > 10 * period:
            raise waves.WaveformError(f"frame ending {frame_end:.4g} s: fewer than ten evaluations")

        read = frame_end + 0.5 * period
        code = sum(int(waves.at(time, bits[bit], read) > high) << bit for bit in range(10))

        residues = [float(waves.at(time, difference, fall - SETTLE_MARGIN)) for fall in evaluations]
        residue, before = residues[-1], residues[-2]
        step = residue - before
        expected_sign = -1 if (code >> 1) & 1 else 1
        if np.sign(step) != expected_sign:
            raise waves.WaveformError(
                f"frame ending {frame_end:.4g} s: unit group moved {step:.4g} V against decision D1")
        if not 0.5 * nominal_step < abs(step) < 1.5 * nominal_step:
            raise waves.WaveformError(
                f"frame ending {frame_end:.4g} s: unit step {step:.4g} V is far from {nominal_step:.4g} V")
        result.append((code, residues, abs(step)))
    return result


def resolve(code, residue, step, threshold=0.0):
    """Code with a fraction, from the residue before the last decision.

    The last decision splits codes 2m and 2m + 1 where the residue equals the
    comparator's threshold, so the code's position is
    2m + 0.5 + (residue - threshold) / step, clipped to [code - 0.5, code + 0.5].
    """
    code = np.asarray(code)
    step = np.asarray(step, dtype=float)
    if np.any(step <= 0):
        raise ValueError(f"unit step must be positive, got {step}")
    base = code - (code & 1)
    value = np.clip(base + 0.5 + (residue - threshold) / step, code - 0.5, code + 0.5)
    return float(value) if value.ndim == 0 else value


def report(measured, targets=NINE_CODES, vref=1.2):
    if len(measured) != len(targets):
        raise waves.WaveformError(f"{len(measured)} conversions, expected {len(targets)}")
    codes = [code for code, _, _ in measured]
    decisions = [(residue, (code >> (9 - index)) & 1)
                 for code, residues, _ in measured for index, residue in enumerate(residues)]
    threshold, low, high, disagreeing = estimate_threshold(decisions)
    resolved = [resolve(code, residues[-1], step, threshold) for code, residues, step in measured]
    inputs = [nominal_vid(code, vref) for code in targets]

    figures = {
        "good_codes": good_codes(codes, targets),
        "endpoint_error_lsb": endpoint_error(resolved, inputs),
        "endpoint_error_integer_lsb": endpoint_error(codes, inputs),
        "unit_step_mv": 1e3 * float(np.mean([step for _, _, step in measured])),
        "threshold_mv": 1e3 * threshold,
        "threshold_low_mv": 1e3 * low,
        "threshold_high_mv": 1e3 * high,
        "threshold_disagreeing": disagreeing,
    }
    for index, (code, value) in enumerate(zip(codes, resolved)):
        figures[f"code_{index}"] = code
        figures[f"resolved_{index}"] = round(value, 4)
    return figures
