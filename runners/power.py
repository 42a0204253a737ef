"""The power bench's post step: supply power, VREF energy and the codes of its conversions."""

import argparse
import os
import sys

from model import spice
from model import tousar as model
from tousar import netlist, waves
from tousar.convert import PLATES
from tousar.power import MACRO_PLATES, MACRO_SUPPLIES, SUPPLIES, codes, measure, read, report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--macro", action="store_true",
                        help="the extracted macro, whose logic has no supply of its own")
    args = parser.parse_args(argv)
    supplies, plates = (MACRO_SUPPLIES, MACRO_PLATES) if args.macro else (SUPPLIES, PLATES)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    volts = {name: spice.corner_value(f"SIGNOFF_{name.upper()}") for name in ("vdd", "vref", "vcm")}
    power, vref_energy = measure(waves.load_wrdata(os.path.join(folder, "power.txt")), volts, supplies=supplies)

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
    for name, value in codes(waves.load_wrdata(os.path.join(folder, "codes.txt")), volts["vref"],
                             plates=plates).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (waves.WaveformError, netlist.NetlistError, spice.SpiceError, ValueError, KeyError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
