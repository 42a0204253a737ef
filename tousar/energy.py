"""VREF energy of Vcm-based top-plate switching, counted charge by charge.

One side of the array is a floating top plate with group capacitors, a dummy
at VCM and a parasitic Cp to ground. Moving bottom plates moves the top plate
by sum(C dV) / Ctotal, and VREF delivers the charge of every plate that sits
on it after the move. Each group's bottom-plate parasitic Cb is charged from
VCM to VREF once when its plate goes up.
"""

import numpy as np


def closed_form_ideal(bits=10):
    """Mean energy in units of Cu VREF^2 for binary unit weights and no parasitics."""
    return sum(2.0 ** (bits - 2 - 2 * i) * (2 ** i - 1) for i in range(1, bits))


def _side_energy(weights, dummy, parasitic, bottom_parasitic, moves, vref, vcm):
    total = sum(weights) + dummy + parasitic
    level = np.full(len(weights), vcm)
    energy = 0.0
    for group, target in moves:
        delta = target - level[group]
        top_shift = weights[group] * delta / total
        level[group] = target
        on_vref = level == vref
        charge = np.sum(np.where(on_vref, np.asarray(weights) * ((np.arange(len(weights)) == group) * delta - top_shift), 0.0))
        energy += vref * charge
        if target == vref:
            energy += vref * bottom_parasitic[group] * (vref - vcm)
    return energy


def conversion_energy(code, weights_p, weights_n, dummy=(1.0, 1.0), parasitic=(0.0, 0.0),
                      bottom_parasitic=None, vref=1.2, vcm=0.6, bits=10):
    """VREF energy of one conversion that ends in code, groups given MSB group last."""
    groups = len(weights_p)
    if len(weights_n) != groups or groups != bits - 1:
        raise ValueError(f"need {bits - 1} group weights a side")
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"code {code} outside 0 to {2 ** bits - 1}")
    if bottom_parasitic is None:
        bottom_parasitic = (np.zeros(groups), np.zeros(groups))

    moves_p, moves_n = [], []
    for group in range(groups - 1, -1, -1):
        decision = (code >> (group + 1)) & 1
        moves_p.append((group, 0.0 if decision else vref))
        moves_n.append((group, vref if decision else 0.0))
    return (_side_energy(weights_p, dummy[0], parasitic[0], bottom_parasitic[0], moves_p, vref, vcm)
            + _side_energy(weights_n, dummy[1], parasitic[1], bottom_parasitic[1], moves_n, vref, vcm))


def mean_energy(weights_p, weights_n, codes=None, **options):
    bits = options.get("bits", 10)
    if codes is None:
        codes = range(2 ** bits)
    codes = list(codes)
    if not codes:
        raise ValueError("no codes")
    return float(np.mean([conversion_energy(code, weights_p, weights_n, **options) for code in codes]))
