"""The convert bench: the nine conversions on transistors and the model's prediction of them."""

import os
import sys

import numpy as np

from model import bench as model_bench
from model import blocks, spice
from model import tousar as model
from tousar import waves
from tousar.convert import NINE_CODES, frames, nominal_vid, report


def prediction(known, threshold, targets=NINE_CODES):
    """The model's resolved codes of the nine applied inputs."""
    vref, vcm = known["vref"], known["vcm"]
    gain = known["gain"]
    held = model.fit_sampling(gain["inputs"], gain["held"])
    dac = model.steps(known["array"], vref, vcm, known["extra"])
    inputs = np.array([nominal_vid(code, vref) for code in targets])
    _, resolved = model.convert(model.sampled_value(held, inputs), dac, threshold)
    return resolved, dac


def main():
    # model block runs
    known = model_bench.parameters()
    threshold = blocks.run_threshold()

    # the nine conversions on transistors
    spice.run("benches/convert.sp", "convert")
    vref = known["vref"]
    folder = os.environ["SIGNOFF_DIR"]
    measured = frames(waves.load_wrdata(os.path.join(folder, "convert.txt")), nominal_step=vref / 512)
    figures = report(measured, vref=vref)

    # the model's prediction of the same nine codes
    resolved, dac = prediction(known, threshold)
    transistors = [figures[f"resolved_{index}"] for index in range(len(NINE_CODES))]
    inputs = [nominal_vid(code, vref) for code in NINE_CODES]
    delta, errors, model_errors = model.agreement(inputs, transistors, resolved, vref)
    figures["code_error_delta_lsb"] = delta
    figures["model_unit_step_mv"] = 1e3 * float(np.abs(dac[0]).mean())
    figures["model_threshold_mv"] = 1e3 * threshold
    figures["model_top_plate_extra_ff"] = 1e15 * known["extra"]
    for index, (error, predicted) in enumerate(zip(errors, model_errors)):
        figures[f"code_error_{index}"] = round(float(error), 4)
        figures[f"model_code_error_{index}"] = round(float(predicted), 4)
    spice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (waves.WaveformError, spice.SpiceError, model.ModelError, ValueError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
