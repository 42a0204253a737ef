"""The convert bench: the nine conversions on transistors and the model's prediction of them."""

import argparse
import os
import sys

import numpy as np

from model import bench as model_bench
from model import blocks, spice
from model import tousar as model
from tousar import waves
from tousar.convert import NINE_CODES, frames, nominal_vid, read_codes, report


def prediction(known, threshold, balance, targets=NINE_CODES):
    """The model's resolved codes of the applied inputs, and its DAC.

    The DC transfer is fitted to the values that the balance run's conversions
    balance, not to the gain run's held voltages, which bend where the
    conversions do not.
    """
    vref, vcm = known["vref"], known["vcm"]
    dac = model.steps(known["array"], vref, vcm, known["extra"])
    inputs, data = balance
    dc = model.fit_sampling(inputs, blocks.balanced_values(data, blocks.BALANCE_CODES, dac))
    applied = np.array([nominal_vid(code, vref) for code in targets])
    _, resolved = model.convert(model.sampled_value(dc, applied), dac, threshold)
    return resolved, dac, dc


def main(codes_deck=None):
    codes = read_codes(codes_deck) if codes_deck else NINE_CODES

    # model block runs
    known = model_bench.parameters()
    threshold = blocks.run_threshold()
    vref, vcm = known["vref"], known["vcm"]
    dac = model.steps(known["array"], vref, vcm, known["extra"])
    held = model.fit_sampling(known["gain"]["inputs"], known["gain"]["held"])
    inputs = model.centre_inputs(blocks.BALANCE_CODES, dac, held)
    balance = inputs, blocks.run_balance(inputs, blocks.BALANCE_CODES, vcm, spice.corner_value("SIGNOFF_VDD"))

    # the conversions on transistors
    spice.run("benches/convert.sp", "convert", {f"code{index}": code for index, code in enumerate(codes)})
    folder = os.environ["SIGNOFF_DIR"]
    measured = frames(waves.load_wrdata(os.path.join(folder, "convert.txt")), nominal_step=vref / 512)
    figures = report(measured, targets=codes, vref=vref)

    # the model's prediction of the same codes
    resolved, dac, dc = prediction(known, threshold, balance, codes)
    transistors = [figures[f"resolved_{index}"] for index in range(len(codes))]
    inputs = [nominal_vid(code, vref) for code in codes]
    delta, errors, model_errors = model.agreement(inputs, transistors, resolved, vref)
    figures["code_error_delta_lsb"] = delta
    figures["model_unit_step_mv"] = 1e3 * float(np.abs(dac[0]).mean())
    figures["model_threshold_mv"] = 1e3 * threshold
    figures["model_top_plate_extra_ff"] = 1e15 * known["extra"]

    # what bends the model: held voltages against balanced values
    span = nominal_vid(1023, vref)
    figures["model_held_bend_lsb"] = model.bend(held, span, vref)
    figures["model_balanced_bend_lsb"] = model.bend(dc, span, vref)
    for index, (error, predicted) in enumerate(zip(errors, model_errors)):
        figures[f"code_error_{index}"] = round(float(error), 4)
        figures[f"model_code_error_{index}"] = round(float(predicted), 4)
    spice.print_figures(figures)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", help="a deck of .param code0 .. code8 to convert instead of the nine codes")
    arguments = parser.parse_args()
    try:
        main(arguments.codes)
    except (waves.WaveformError, spice.SpiceError, model.ModelError, ValueError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
