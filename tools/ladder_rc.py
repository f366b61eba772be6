#!/usr/bin/env python3
"""Series resistance of the ladder's resistor paths in an RC-extracted alnis_ladder, against the schematic."""

import argparse
import math
import os
import re
import subprocess
import tempfile
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
DEVICE = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(rsil|rppd)\s+(.*)$", re.IGNORECASE)
CAPACITOR = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+cap_cmim\s", re.IGNORECASE)
WIRE = re.compile(r"^(rw\w*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$", re.IGNORECASE)


def read_netlist(path):
    devices, capacitors, wires = [], [], []
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if match := DEVICE.match(line):
            name, plus, minus, _, model, rest = match.groups()
            sizes = dict(re.findall(r"(\w+)=(\S+)", rest))
            devices.append({"name": name, "plus": plus, "minus": minus, "model": model.lower(),
                            "w": sizes["w"], "l": sizes["l"], "postsim": sizes.get("postsim", "0")})
        elif match := CAPACITOR.match(line):
            capacitors.append(match.groups())
        elif match := WIRE.match(line):
            wires.append((match.group(2), match.group(3), float(match.group(4))))
    return devices, capacitors, wires


def base(node):
    # magic names a terminal or a mesh point of net n as n__..., and the port itself n
    return node.split("__")[0]


def device_ohms(devices, corner):
    # each device fed 1 ma on its own, once as extracted (postsim=1, the head contacts left to the
    # wiring) and once as the schematic has it
    lines = [f".lib {MODELS}/models/cornerRES.lib res_{corner}", ".temp 27"]
    keys = sorted({(d["model"], d["w"], d["l"], d["postsim"]) for d in devices}
                  | {(d["model"], d["w"], d["l"], "0") for d in devices})
    for index, (model, width, length, postsim) in enumerate(keys):
        bar = " b=0" if model == "rppd" else ""
        lines += [f"i{index} 0 n{index} dc 1m", f"x{index} n{index} 0 0 {model} w={width} l={length}{bar} postsim={postsim}"]
    lines += [".control", "op"] + [f"print v(n{index})" for index in range(len(keys))] + ["quit", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "devices.sp"
        deck.write_text("devices\n" + "\n".join(lines) + "\n")
        (Path(folder) / ".spiceinit").write_text(f"osdi {MODELS}/osdi/r3_cmc.osdi\nset ngbehavior=hsa\n")
        output = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True).stdout
    values = dict(re.findall(r"v\(n(\d+)\)\s*=\s*([0-9.eE+-]+)", output))
    return {key: 1000 * float(values[str(index)]) for index, key in enumerate(keys)}


def magic_heads(device):
    # magic counts a head's bar contact as cuts on a 0.34 um pitch at 15 ohm each
    width = float(device["w"].rstrip("u"))
    return 2 * 15.0 / math.floor((width + 0.04) / 0.34)


def effective(wires, ends_a, ends_b):
    # two-point resistance of the wiring between two groups of nodes, each group joined
    nodes = sorted({n for a, b, _ in wires for n in (a, b)} | set(ends_a) | set(ends_b))
    merged = {n: ("A" if n in ends_a else "B" if n in ends_b else n) for n in nodes}
    names = sorted(set(merged.values()))
    index = {n: i for i, n in enumerate(names)}
    laplacian = np.zeros((len(names), len(names)))
    for a, b, ohms in wires:
        i, j = index[merged[a]], index[merged[b]]
        if i != j:
            laplacian[i, i] += 1 / ohms
            laplacian[j, j] += 1 / ohms
            laplacian[i, j] -= 1 / ohms
            laplacian[j, i] -= 1 / ohms
    # ground B and drive 1 a into A
    keep = [i for i in range(len(names)) if i != index["B"]]
    current = np.zeros(len(keep))
    current[keep.index(index["A"])] = 1.0
    voltages = np.linalg.solve(laplacian[np.ix_(keep, keep)], current)
    return voltages[keep.index(index["A"])]


def wire_nets(wires):
    """The extracted wires grouped by the net that they belong to."""
    nets = defaultdict(list)
    for a, b, ohms in wires:
        if base(a) != base(b):
            raise SystemExit(f"wire {a} to {b} joins two nets")
        nets[base(a)].append((a, b, ohms))
    return nets


def net_ohms(nets, net, ends_a, ends_b):
    """Resistance of one net's wiring between two sets of its nodes, 0 where they touch."""
    ends_a, ends_b = set(ends_a), set(ends_b)
    if ends_a & ends_b or not nets[net]:
        return 0.0
    return effective(nets[net], ends_a, ends_b)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/signoff/alnis_ladder_rc/netlists/alnis_ladder.spice")
    parser.add_argument("--corner", default="typ", help="res corner of the kit: typ, bcs or wcs")
    args = parser.parse_args()

    devices, capacitors, wires = read_netlist(ROOT / args.netlist)
    by_name = {d["name"]: d for d in devices}
    nets = wire_nets(wires)
    ohms = device_ohms(devices, args.corner)

    def find(model, *nets):
        # the device of this model with a terminal on each of these nets
        return [d for d in devices if d["model"] == model
                and all(net in (base(d["plus"]), base(d["minus"])) for net in nets)]

    def terminal(device, net):
        return device["plus"] if base(device["plus"]) == net else device["minus"]

    heads = {}

    def values(chain):
        drawn = sum(ohms[(d["model"], d["w"], d["l"], d["postsim"])] for d in chain)
        schematic = sum(ohms[(d["model"], d["w"], d["l"], "0")] for d in chain)
        heads[len(heads)] = sum(magic_heads(d) for d in chain)
        return drawn, schematic

    rows = []
    taps = {}
    for label, port, rsil_net, rppd_net in (("Rs", "a1", "s1", "s1"), ("RL", "a7", "l1", "l1")):
        for side in "pn":
            rsil = next(d for d in find("rsil", port + side))
            rppd = next(d for d in find("rppd", rppd_net + side))
            taps[(label, side)] = terminal(rppd, "vtl")
            drawn, schematic = values([rsil, rppd])
            head = net_ohms(nets, port + side, {port + side}, {terminal(rsil, port + side)})
            middle = net_ohms(nets, rsil_net + side, {terminal(rsil, rsil_net + side)}, {terminal(rppd, rppd_net + side)})
            rows.append([label, side, drawn, schematic, head, middle])
    for label in ("Rs", "RL"):
        spine = net_ohms(nets, "vtl", {taps[(label, "p")]}, {taps[(label, "n")]}) / 2
        for row in rows:
            if row[0] == label:
                row.append(spine)

    rcm_rsil = next(d for d in find("rsil", "vcc"))
    rcm_rppd = next(d for d in find("rppd", "m1", "vtl"))
    bleeder = next(d for d in find("rppd", "vtl", "vss"))
    all_taps = set(taps.values())
    drawn, schematic = values([rcm_rsil, rcm_rppd])
    rows.append(["R_CM", "", drawn, schematic,
                 net_ohms(nets, "vcc", {"vcc"}, {terminal(rcm_rsil, "vcc")}),
                 net_ohms(nets, "m1", {terminal(rcm_rsil, "m1")}, {terminal(rcm_rppd, "m1")}),
                 net_ohms(nets, "vtl", {terminal(rcm_rppd, "vtl")}, all_taps)])
    drawn, schematic = values([bleeder])
    vss_end = bleeder["minus"] if base(bleeder["minus"]) == "vss" else bleeder["plus"]
    rows.append(["bleeder", "", drawn, schematic,
                 net_ohms(nets, "vtl", {terminal(rcm_rppd, "vtl")}, {terminal(bleeder, "vtl")}),
                 net_ohms(nets, "vss", {vss_end}, {"vss"}), 0.0])
    for side in "pn":
        damp = next(d for d in find("rsil", "a5" + side))
        plate = next(c[1] for c in capacitors if base(c[1]) == "d5" + side)
        drawn, schematic = values([damp])
        rows.append(["damping", side, drawn, schematic,
                     net_ohms(nets, "a5" + side, {"a5" + side}, {terminal(damp, "a5" + side)}),
                     net_ohms(nets, "d5" + side, {terminal(damp, "d5" + side)}, {plate}), 0.0])

    # wiring 1 to 3 run along the path; heads are magic's share of them at the resistor heads, and
    # stacks is the rest, the vias and straps alone
    print(f"{'path':10s} {'device':>9s} {'schematic':>9s} {'wiring 1':>9s} {'wiring 2':>9s} {'wiring 3':>9s}"
          f" {'heads':>9s} {'stacks':>9s} {'total':>9s} {'total/sch':>9s}")
    for index, (label, side, drawn, schematic, *wiring) in enumerate(rows):
        total = drawn + sum(wiring)
        print(f"{label + ' ' + side:10s} {drawn:9.3f} {schematic:9.3f} " + " ".join(f"{w:9.3f}" for w in wiring)
              + f" {heads[index]:9.3f} {sum(wiring) - heads[index]:9.3f} {total:9.3f} {total / schematic:9.4f}")


if __name__ == "__main__":
    main()
