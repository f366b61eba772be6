#!/usr/bin/env python3
"""Poles and zeros of the ideal ladder's transimpedance, a1 to a7, from the values in ip/."""

import argparse
import math
import re
from pathlib import Path

import numpy as np
from scipy.linalg import eigvals

ROOT = Path(__file__).resolve().parent.parent
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*\{?([^}]+?)\}?\s*$", re.IGNORECASE)
UNITS = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "g": "e9"}


def parameters(path):
    values = {"sqrt": math.sqrt}
    for line in Path(path).read_text().splitlines():
        match = PARAM.match(line.strip())
        if match:
            expression = re.sub(r"(\d)([fpnug])\b", lambda m: m.group(1) + UNITS[m.group(2)], match.group(2))
            values[match.group(1).lower()] = eval(expression, {"__builtins__": {}}, values)
    return values


def matrices(coil, ladder, r5, lossless):
    # node voltages a1, j3, t3, j5, t5, d5, a7, then one current per winding section and tap lead
    nodes = 7
    sections = [(0, 1, "l2", "r2"), (1, 3, "l4", "r4"), (3, 6, "l6", "r6"), (1, 2, "lc3", "rc3"), (3, 4, "lc5", "rc5")]
    size = nodes + len(sections)
    conductance = np.zeros((size, size))
    capacitance = np.zeros((size, size))

    def shunt(matrix, node, value, other=None):
        matrix[node, node] += value
        if other is not None:
            matrix[other, other] += value
            matrix[node, other] -= value
            matrix[other, node] -= value

    shunt(conductance, 0, 1 / 50.0)
    shunt(conductance, 6, 1 / 50.0)
    shunt(capacitance, 0, ladder["c1"])
    shunt(capacitance, 2, ladder["c3"])
    shunt(conductance, 4, 1 / r5, 5)
    shunt(capacitance, 5, ladder["c5"])
    shunt(capacitance, 6, ladder["c7"])

    mutual = {("l2", "l4"): coil["m24"], ("l4", "l6"): coil["m46"], ("l2", "l6"): coil["m26"]}
    for row, (start, end, inductor, resistor) in enumerate(sections):
        branch = nodes + row
        conductance[start, branch] += 1
        conductance[end, branch] -= 1
        conductance[branch, start] += 1
        conductance[branch, end] -= 1
        conductance[branch, branch] -= 0.0 if lossless else coil[resistor]
        for column, (_, _, other, _) in enumerate(sections):
            value = coil[inductor] if other == inductor else mutual.get((inductor, other), mutual.get((other, inductor), 0.0))
            capacitance[branch, nodes + column] -= value
    return conductance, capacitance


def finite(values, limit=1e14):
    values = values[np.isfinite(values)]
    return np.sort_complex(values[np.abs(values) < limit])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-lc", action="store_true", help="Lc3 and Lc5 left out")
    parser.add_argument("--r5", type=float, default=6.0, help="damping resistor of the C5 branch, ohm")
    parser.add_argument("--lossless", action="store_true", help="leave the coil's series loss out")
    args = parser.parse_args()

    coil = parameters(ROOT / "ip/alnis_coil.sp")
    ladder = parameters(ROOT / "ip/alnis_ladder.sp")
    if args.no_lc:
        coil.update(lc3=0.0, lc5=0.0)
    coil.setdefault("rc3", 2 * math.pi * coil["fq"] * coil["lc3"] / coil["q"])
    coil.setdefault("rc5", 2 * math.pi * coil["fq"] * coil["lc5"] / coil["q"])
    if args.no_lc:
        coil.update(rc3=1e-6, rc5=1e-6)

    conductance, capacitance = matrices(coil, ladder, args.r5, args.lossless)
    poles = finite(eigvals(conductance, -capacitance))

    # zeros of a7 for a current into a1, by Cramer's rule with the excitation in a7's column
    excited_g, excited_c = conductance.copy(), capacitance.copy()
    excited_g[:, 6] = 0.0
    excited_c[:, 6] = 0.0
    excited_g[0, 6] = 1.0
    zeros = finite(eigvals(excited_g, -excited_c))

    hertz = 1 / (2 * math.pi * 1e9)
    print(f"lc3 = {coil['lc3'] * 1e9:.4f} nH, lc5 = {coil['lc5'] * 1e9:.4f} nH, r5 = {args.r5:g} ohm,"
          f" coil loss {'off' if args.lossless else 'on'}")
    print("poles (GHz): " + ", ".join(f"{p.real * hertz:.2f}{p.imag * hertz:+.2f}j" for p in poles))
    print("zeros (GHz): " + ", ".join(f"{z.real * hertz:.2f}{z.imag * hertz:+.2f}j" for z in zeros))
    print(f"1/sqrt(m24 c3) = {1 / math.sqrt(coil['m24'] * ladder['c3']) * hertz:.2f} GHz,"
          f" 1/sqrt(m46 c5) = {1 / math.sqrt(coil['m46'] * ladder['c5']) * hertz:.2f} GHz")


if __name__ == "__main__":
    main()
