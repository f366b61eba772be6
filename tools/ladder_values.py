#!/usr/bin/env python3
"""Element values of the tapped-coil Bessel ladder (alnis_coil, alnis_ladder)."""

import argparse
import math
import re
from pathlib import Path

from scipy.optimize import fsolve

# equally terminated 7th-order bessel, 7.5 ghz, 50 ohm, large capacitor at the load end
PROTOTYPE = {"C1": 47e-15, "L2": 0.346e-9, "C3": 0.223e-12, "L4": 0.745e-9,
             "C5": 0.369e-12, "L6": 1.173e-9, "C7": 0.962e-12}

K24 = 0.3
K46 = 0.3
K26 = 0.16
Q = 10.0
F_Q = 7.5e9


def mutuals(l2, l4, l6):
    return (K24 * math.sqrt(l2 * l4), K46 * math.sqrt(l4 * l6), K26 * math.sqrt(l2 * l6))


def effective(selfs, with_m26):
    # series arms of the t-equivalent of the tapped coil; m26 adds to both outer arms
    l2, l4, l6 = selfs
    m24, m46, m26 = mutuals(l2, l4, l6)
    extra = m26 if with_m26 else 0.0
    return (l2 + m24 + extra, l4 + m24 + m46, l6 + m46 + extra)


def solve_selfs(targets, with_m26):
    def residual(x):
        return [e - t for e, t in zip(effective(x, with_m26), targets)]
    return fsolve(residual, [0.7 * t for t in targets], xtol=1e-12)


def write(scale, selfs, capacitors):
    # the scale is the one parameter: coil, capacitors and the drawn sides follow it
    root = Path(__file__).resolve().parent.parent
    coil = root / "ip/alnis_coil.sp"
    text = coil.read_text()
    text = re.sub(r"--scale [0-9.]+", f"--scale {scale:g}", text)
    for name, value in zip(("l2", "l4", "l6"), selfs):
        text = re.sub(rf"^\.param {name} = \S+", f".param {name} = {value * 1e9:.4f}n", text, flags=re.M)
    coil.write_text(text)

    ladder = root / "ip/alnis_ladder.sp"
    text = ladder.read_text()
    text = re.sub(r"--scale [0-9.]+", f"--scale {scale:g}", text)
    for name, value in capacitors.items():
        text = re.sub(rf"^\.param {name.lower()} = \S+", f".param {name.lower()} = {value * 1e15:.1f}f",
                      text, flags=re.M)
    ladder.write_text(text)
    params = dict(re.findall(r"^\.param (\w+) = ([0-9.]+)f", text, flags=re.M))

    def side(net_ff):
        return (-0.16 + math.sqrt(0.0256 + 6 * net_ff)) / 3

    f = {name: float(value) for name, value in params.items()}
    sides = {"C1_SIDE": side(f["c1"] - f["c1_absorbed"] - f["cw1"] - f["cterm"]),
             "C3_SIDE": side(f["c3"] - f["cw3"]),
             "C5_SIDE": side(f["c5"] - f["cw5"] - f["cr5"]),
             "C7_SIDE": side(f["c7"] - f["c7_absorbed"] - f["cw7"] - f["cterm"])}
    script = root / "layout/alnis_ladder.py"
    text = script.read_text()
    for name, value in sides.items():
        text = re.sub(rf"^{name} = \S+", f"{name} = {round(value, 2):g}", text, flags=re.M)
    script.write_text(text)
    print("wrote " + ", ".join(f"{name} {value:.2f} um" for name, value in sides.items()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--scale", type=float, default=1.2, help="frequency scale of the ladder")
    parser.add_argument("--c1-absorbed", type=float, default=18e-15)
    parser.add_argument("--c7-absorbed", type=float, default=105e-15)
    parser.add_argument("--write", action="store_true",
                        help="put the values into ip/alnis_coil.sp, ip/alnis_ladder.sp and layout/alnis_ladder.py")
    parser.add_argument("--without-m26", action="store_true",
                        help="leave m26 out of the outer arms, as a first estimate does")
    args = parser.parse_args()

    targets = [PROTOTYPE[n] / args.scale for n in ("L2", "L4", "L6")]
    selfs = solve_selfs(targets, not args.without_m26)
    m24, m46, m26 = mutuals(*selfs)

    print(f"scale {args.scale:.4f}, m26 in outer arms: {not args.without_m26}")
    for name, value in zip(("L2", "L4", "L6"), selfs):
        print(f"{name} = {value * 1e9:.4f} nH  (arm {PROTOTYPE[name] / args.scale * 1e9:.4f} nH,"
              f" loss {2 * math.pi * F_Q * value / Q:.3f} ohm)")
    for name, value in (("M24", m24), ("M46", m46), ("M26", m26)):
        print(f"{name} = {value * 1e9:.4f} nH")
    print(f"Lc3 = M24, loss {2 * math.pi * F_Q * m24 / Q:.3f} ohm")
    print(f"Lc5 = M46, loss {2 * math.pi * F_Q * m46 / Q:.3f} ohm")

    absorbed = {"C1": args.c1_absorbed, "C7": args.c7_absorbed}
    for name in ("C1", "C3", "C5", "C7"):
        scaled = PROTOTYPE[name] / args.scale
        drawn = scaled - absorbed.get(name, 0.0)
        print(f"{name} = {scaled * 1e15:.1f} fF, drawn {drawn * 1e15:.1f} fF")

    if args.write:
        write(args.scale, selfs, {name: PROTOTYPE[name] / args.scale for name in ("C1", "C3", "C5", "C7")})


if __name__ == "__main__":
    main()
