"""Supply power and VREF energy per conversion from the power bench's record."""

import numpy as np

from tousar import convert, waves

# supply, its source's current vector, and the voltage it is held at
SUPPLIES = (("vdd", "i(vvdd)", "vdd"), ("logic", "i(vvdd_logic)", "vdd"),
            ("vref", "i(vvref)", "vref"), ("vcm", "i(vvcm)", "vcm"))

# the macro's logic draws from VDD inside it, and its top plates are flat nets
MACRO_SUPPLIES = tuple(supply for supply in SUPPLIES if supply[0] != "logic")
MACRO_PLATES = ("v(xdut.xcore_topp)", "v(xdut.xcore_topn)")
CONVERSIONS = 4
BIN_CODES = tuple(128 + 256 * index for index in range(CONVERSIONS))
SETTLE_CODE = 32


def window(data, conversions=CONVERSIONS):
    """From the end of the settling conversion to the end of the last one."""
    time = waves.trace(data, "time")
    eoc = waves.trace(data, "v(eoc)")
    if eoc.max() - eoc.min() < 0.5:
        raise waves.WaveformError("EOC never pulses")
    ends = waves.crossings(time, eoc, 0.5 * (eoc.max() + eoc.min()), rising=True)
    if ends.size < conversions + 1:
        raise waves.WaveformError(f"{ends.size} conversions ended, need {conversions + 1}")
    return ends[0], ends[conversions]


def measure(data, volts, conversions=CONVERSIONS, supplies=SUPPLIES):
    """Mean power of each supply in W, and VREF energy per conversion in J."""
    time = waves.trace(data, "time")
    start, stop = window(data, conversions)
    power = {}
    for name, vector, level in supplies:
        delivered = -waves.charge(time, waves.trace(data, vector), start, stop)
        power[name] = volts[level] * delivered / (stop - start)
    vref_energy = power["vref"] * (stop - start) / conversions
    return power, vref_energy


def report(power, vref_energy, reference_energy):
    total = sum(power.values())
    figures = {"total_uw": 1e6 * total}
    for name, value in power.items():
        figures[f"{name}_uw"] = 1e6 * value
        figures[f"{name}_share_pct"] = 100 * value / total
    figures["vref_energy_pj"] = 1e12 * vref_energy
    figures["vref_energy_closed_form_pj"] = 1e12 * reference_energy
    figures["vref_energy_error_pct"] = 100 * abs(vref_energy - reference_energy) / reference_energy
    return figures


def codes(data, vref, targets=(SETTLE_CODE,) + BIN_CODES, plates=convert.PLATES):
    """Codes of every conversion, and how many are good, read as the convert bench reads them."""
    measured = convert.frames(data, nominal_step=vref / 512, plates=plates)
    if len(measured) != len(targets):
        raise waves.WaveformError(f"{len(measured)} conversions, expected {len(targets)}")
    found = [code for code, _, _ in measured]
    figures = {"good_codes": convert.good_codes(found, targets)}
    for index, code in enumerate(found):
        figures[f"code_{index}"] = code
    return figures


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise waves.WaveformError(f"cannot read {path}: {error}") from error
