"""The power bench's post step: supply power, VREF energy and the codes of its conversions."""

import os
import sys

from model import spice
from model import tousar as model
from tousar import netlist, waves
from tousar.power import codes, measure, read, report


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    volts = {name: spice.corner_value(f"SIGNOFF_{name.upper()}") for name in ("vdd", "vref", "vcm")}
    power, vref_energy = measure(waves.load_wrdata(os.path.join(folder, "power.txt")), volts)

    printed = spice.figures(read(os.path.join(folder, "run.log")))
    driver = 1e-15 * spice.figure(printed, "driver_capacitance_ff", "the power run")
    array = netlist.array_weights(read(os.path.join(folder, "cells.spice")))
    # an extracted array's own top-plate wiring adds to every unit's weight
    unit = 1e-15 * spice.figure(printed, "unit_capacitance_ff", "the power run") + array.top_coupling_per_unit()
    groups = len(array.group_units("P"))
    reference = model.vref_energy(unit, array.bottom_parasitic_per_conversion() + groups * driver,
                                  volts["vref"], volts["vcm"])

    for name, value in report(power, vref_energy, reference).items():
        print(f"{name} = {value:.6g}")
    for name, value in codes(waves.load_wrdata(os.path.join(folder, "codes.txt")), volts["vref"]).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (waves.WaveformError, netlist.NetlistError, spice.SpiceError, ValueError, KeyError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
