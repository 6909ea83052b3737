# ============================================================================
#  spiral.py               winding capacitance of the lumped inductors
# ============================================================================
# Usage: python -m lasquad_measure.spiral
#
# Prints, for each inductance, the octagonal TopMetal2 spiral of least
# capacitance with 6 um lines and 2 um spacing, and the power law that
# spice/ind_q15.spice uses for half of that capacitance at each terminal.

import sys

import numpy as np

MU0 = 4e-7 * np.pi

# current-sheet coefficients of an octagonal spiral (Mohan et al.)
OCTAGON = (1.07, 2.29, 0.0, 0.19)

# kit extraction rules, TopMetal2 to substrate
AREA_F_PER_UM2 = 3.23e-18
EDGE_F_PER_UM = 31.2e-18

LINE_UM = 6.0
SPACE_UM = 2.0
TURNS = np.arange(1.5, 8.01, 0.5)
REFERENCE_H = 1.3e-9


def inductance(turns, outer_um, line_um=LINE_UM, space_um=SPACE_UM):
    """Inductance in H and mean diameter in um, or None where the spiral closes up."""
    inner_um = outer_um - 2 * turns * line_um - 2 * (turns - 1) * space_um
    if inner_um <= 0:
        return None
    mean_um = 0.5 * (outer_um + inner_um)
    fill = (outer_um - inner_um) / (outer_um + inner_um)
    c1, c2, c3, c4 = OCTAGON
    value = MU0 * turns ** 2 * mean_um * 1e-6 * c1 / 2 * (np.log(c2 / fill) + c3 * fill + c4 * fill ** 2)
    return value, mean_um


def capacitance(turns, mean_um, line_um=LINE_UM):
    """Whole winding capacitance to substrate in F."""
    length_um = turns * 8 * np.tan(np.pi / 8) * mean_um
    return length_um * line_um * AREA_F_PER_UM2 + 2 * length_um * EDGE_F_PER_UM


def least_capacitance(target_h, step_um=0.25):
    """(capacitance, turns, outer diameter) of the smallest spiral reaching target_h."""
    best = None
    for turns in TURNS:
        for outer_um in np.arange(10.0, 1200.0, step_um):
            result = inductance(turns, outer_um)
            if result is None or result[0] < target_h:
                continue
            value = capacitance(turns, result[1])
            if best is None or value < best[0]:
                best = (value, float(turns), float(outer_um))
            break
    if best is None:
        raise ValueError(f"no spiral reaches {target_h:.3g} H")
    return best


def fit(values_h):
    """Power law of the per-terminal capacitance: (capacitance at 1.3 nH, exponent)."""
    halves = [0.5 * least_capacitance(value)[0] for value in values_h]
    exponent, offset = np.polyfit(np.log(np.asarray(values_h) / REFERENCE_H), np.log(halves), 1)
    return float(np.exp(offset)), float(exponent)


def main():
    values = np.geomspace(0.2e-9, 8e-9, 15)
    scale, exponent = fit(values)
    print(" L (nH)  turns  outer (um)  per terminal (fF)  power law (fF)")
    for value in values:
        total, turns, outer = least_capacitance(value)
        law = scale * (value / REFERENCE_H) ** exponent
        print(f"{value * 1e9:7.3f}  {turns:5.1f}  {outer:10.1f}  {0.5 * total * 1e15:17.1f}  {law * 1e15:14.1f}")
    print(f"per terminal = {scale * 1e15:.1f} fF x (L / 1.3 nH)^{exponent:.3f}")


if __name__ == "__main__":
    sys.exit(main())
