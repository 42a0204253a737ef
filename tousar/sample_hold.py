"""The sample_hold bench: endpoint-fit error of the differential value that the gate holds on the array."""

import os
import sys

import numpy as np

from tousar import waves
from tousar.convert import endpoint_error

FRAMES = 10
WARM_UP = 1
READ_DELAY = 200e-9
STEP_UNITS = 256


class HoldError(ValueError):
    pass


def held_values(data, read_delay=READ_DELAY):
    """Held differential value, applied input and LSB at the top plates.

    The value of each frame is read READ_DELAY after SAMPLE falls. The LSB is
    group 8's step at the top plates, read READ_DELAY after its bottom plates
    cross half their swing, over its 256 units.
    """
    time = waves.trace(data, "time")
    sample = waves.trace(data, "v(sample)")
    held = waves.trace(data, "v(topp)") - waves.trace(data, "v(topn)")
    applied = waves.trace(data, "v(inp_source)") - waves.trace(data, "v(inn_source)")
    swing = waves.trace(data, "v(bn8)") - waves.trace(data, "v(bp8)")

    high = float(np.max(sample))
    if high <= 0.5:
        raise HoldError(f"SAMPLE never rises (highest {high:.3g} V)")
    falls = waves.crossings(time, sample, high / 2, rising=False)
    if falls.size != FRAMES:
        raise HoldError(f"SAMPLE falls {falls.size} times, expected {FRAMES}")
    reads = falls + read_delay

    moves = waves.crossings(time, swing, float(np.max(swing)) / 2, rising=True)
    if moves.size != 1 or float(np.max(swing)) < 0.5:
        raise HoldError(f"group 8 moves {moves.size} times, or too little, expected one step")
    if moves[0] <= reads[-1]:
        raise HoldError("group 8 moves before the last held value is read")

    values = waves.at(time, held, reads)
    inputs = waves.at(time, applied, reads)
    lsb = (values[-1] - float(waves.at(time, held, moves[0] + read_delay))) / STEP_UNITS
    if not lsb > 0:
        raise HoldError(f"group 8's step gives an LSB of {lsb:.3g} V, not positive")
    return values[WARM_UP:], inputs[WARM_UP:], lsb


def figures(data):
    values, inputs, lsb = held_values(data)
    slope = (values[-1] - values[0]) / (inputs[-1] - inputs[0])
    return {
        "endpoint_error_lsb": endpoint_error(values, inputs) / lsb,
        "lsb_mv": lsb * 1e3,
        "gain": slope,
        "offset_lsb": (values[0] - slope * inputs[0]) / lsb,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = waves.load_wrdata(os.path.join(folder, "sample_hold.txt"))
    for name, value in figures(data).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (HoldError, waves.WaveformError, ValueError) as error:
        print(f"sample_hold: {error}", file=sys.stderr)
        sys.exit(1)
