"""The model bench: block runs at the corner, then SNDR, DNL and the clip margin."""

import os
import sys

import numpy as np

from model import blocks, spice
from model import tousar as model
from tousar import waves

DRAWS = 200
MISMATCH_SEED = 1
RECORD_SEED = 2039
RECORD_POINTS = 4096
RECORD_CYCLES = 2039
SAMPLE_RATE = 200e3
BACKOFF_DB = 0.5


def parameters():
    header, netlist, _ = spice.environment()
    vref, vcm = spice.corner_value("SIGNOFF_VREF"), spice.corner_value("SIGNOFF_VCM")
    gain = blocks.run_gain(vref, vcm)
    array = model.read_array(netlist, gain["unit"])
    width, length = (float(value) for value in array.size)
    sigma = model.unit_sigma(spice.kit_parameter(header, "sw_mm_cmim"), width, length,
                             1e6 * spice.kit_parameter(header, "sw_cap_mim_dw"))
    return {"vref": vref, "vcm": vcm, "gain": gain, "array": array, "sigma": sigma,
            "extra": model.fit_extra(array, gain["measured"], vref, vcm)}


def record(dac, held, slope_terms, threshold, noise, sampled_noise, seed=RECORD_SEED):
    """Codes of the coherent record, and its amplitude.

    Each sample takes one draw of the sampled charge noise, and each decision
    one of NOISE.
    """
    rng = np.random.default_rng(seed)
    amplitude = 10 ** (-BACKOFF_DB / 20) * model.full_scale(dac)
    value, slope = model.coherent_sine(amplitude, RECORD_CYCLES, RECORD_POINTS)
    sampled = model.sampled_value(held, value, slope * SAMPLE_RATE, slope_terms)
    sampled = sampled + sampled_noise * rng.standard_normal(value.size)
    codes, _ = model.convert(sampled, dac, threshold, noise, rng)
    return codes, amplitude


def main():
    known = parameters()
    vref, vcm, array, extra, sigma = (known[name] for name in ("vref", "vcm", "array", "extra", "sigma"))
    threshold = blocks.run_threshold()
    comparator_noise = blocks.run_noise()
    tracking, bounce, held_p, held_n = blocks.run_ktc()
    sampled_noise = model.sampled_charge_noise(held_p, held_n, spice.corner_value("SIGNOFF_TEMP"))
    noise = model.decision_noise(comparator_noise, bounce)
    held, slope_terms, residual = blocks.run_sampling()

    worst = model.dnl_draws(array, sigma, vref, vcm, extra, DRAWS, MISMATCH_SEED)
    _, systematic, _ = model.dnl_systematic(array, vref, vcm, extra)

    drawn = model.drawn(array, sigma, np.random.default_rng(MISMATCH_SEED))
    dac = model.steps(drawn, vref, vcm, extra)
    codes, amplitude = record(dac, held, slope_terms, threshold, noise, sampled_noise)
    scale = model.full_scale(dac)

    figures = {
        "sndr_db": model.sndr(codes, RECORD_CYCLES),
        "dnl_worst_lsb": float(worst.max()),
        "dnl_systematic_lsb": systematic,
        "dnl_median_of_draws_lsb": float(np.median(worst)),
        "clip_margin_mv": 1e3 * (scale - amplitude - abs(threshold)),
        "full_scale_mv": 1e3 * scale,
        "threshold_mv": 1e3 * threshold,
        "comparator_noise_estimate_mv": 1e3 * comparator_noise,
        "sampled_charge_noise_estimate_mv": 1e3 * sampled_noise,
        "bounce_noise_estimate_mv": 1e3 * bounce,
        "decision_noise_estimate_mv": 1e3 * noise,
        "tracking_noise_estimate_mv": 1e3 * tracking,
        "held_top_p_ff": 1e15 * held_p,
        "held_top_n_ff": 1e15 * held_n,
        "sampling_fit_residual_mv": 1e3 * residual,
        "top_plate_extra_ff": 1e15 * extra,
        "unit_capacitance_ff": 1e15 * array.unit,
        "unit_sigma_pct": 100 * sigma,
        "codes_clipped": int(np.sum((codes == 0) | (codes == 2 ** model.BITS - 1))),
    }
    plates, named = model.top_plate_figures(array, extra)
    figures.update(plates)
    spice.print_figures(figures)
    print(named)

    # record and linearity for the datasheet's curves
    folder = os.environ["SIGNOFF_DIR"]
    np.savetxt(os.path.join(folder, "record.txt"), codes, fmt="%d", header="codes of the coherent record")
    worst_draw = model.replay_draw(array, sigma, int(worst.argmax()), MISMATCH_SEED)
    columns = [*model.linearity(array, vref, vcm, extra), *model.linearity(worst_draw, vref, vcm, extra)]
    np.savetxt(os.path.join(folder, "linearity.txt"), np.column_stack([np.arange(1, columns[0].size + 1), *columns]),
               fmt="%.6g", header="code dnl_extracted inl_extracted dnl_worst_draw inl_worst_draw")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, model.ModelError, waves.WaveformError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
