#!/usr/bin/env python3
"""Series resistance of the bias block's resistor paths in an RC-extracted alnis_bias, against the schematic."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ladder_rc import device_ohms, magic_heads, net_ohms, wire_nets  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(rsil|rppd|rhigh)\s+(.*)$", re.IGNORECASE)
WIRE = re.compile(r"^(rw\w*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$", re.IGNORECASE)

# resistor paths as (label, net of the device end, net of the far end); the device end is the node
# of the npn13G2 emitter or the port, the far end the port or the node of the shared devices
PATHS = [
    ("xrref", "eref", "vss"),
    ("xrfbe", "efb", "vss"),
    ("xr1", "e1", "col"),
    ("xrx1", "ex1", "col"),
    ("xrx2", "ex2", "col"),
    ("xrx3", "ex3", "col"),
    ("xrpd", "vbn", "vss"),
    ("xrck", "chelp", "vss"),
    ("xrka", "k", "vss"),
]


def base(node):
    return node.split("__")[0]


def read_netlist(path):
    devices, wires = [], []
    inside = False
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if line.lower().startswith(".subckt alnis_bias"):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        if not inside:
            continue
        if match := DEVICE.match(line):
            name, plus, minus, _, model, rest = match.groups()
            sizes = dict(re.findall(r"(\w+)=(\S+)", rest))
            devices.append({"name": name, "plus": plus, "minus": minus, "model": model.lower(),
                            "w": sizes["w"], "l": sizes["l"], "postsim": sizes.get("postsim", "0")})
        elif match := WIRE.match(line):
            wires.append((match.group(2), match.group(3), float(match.group(4))))
    return devices, wires


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/signoff/alnis_bias_rc/netlists/alnis_bias.spice")
    parser.add_argument("--corner", default="typ", help="res corner of the kit: typ, bcs or wcs")
    args = parser.parse_args()

    devices, wires = read_netlist(ROOT / args.netlist)
    nets = wire_nets(wires)
    ohms = device_ohms(devices, args.corner)

    # the extracted resistors carry no instance names, so each is found by its two nets and size
    schematic = {}
    for line in (ROOT / "ip/alnis_bias.sp").read_text().splitlines():
        if match := DEVICE.match(line.split("*")[0].strip()):
            name, plus, minus, _, model, rest = match.groups()
            sizes = dict(re.findall(r"(\w+)=(\S+)", rest))
            schematic[name] = (model.lower(), {plus, minus}, sizes["w"], sizes["l"])

    print(f"{'path':7s} {'drawn':>8s} {'schematic':>9s} {'near end':>9s} {'far end':>9s} {'heads':>7s}"
          f" {'stacks':>7s} {'stacks %':>8s} {'total':>9s} {'total/sch':>9s}")
    for label, near, far in PATHS:
        model, terminals, width, length = schematic[label]
        device = next(d for d in devices if d["model"] == model and d["w"] == width and d["l"] == length
                      and {base(d["plus"]), base(d["minus"])} == terminals)
        near_end = device["plus"] if base(device["plus"]) == near else device["minus"]
        far_end = device["minus"] if near_end == device["plus"] else device["plus"]
        drawn = ohms[(model, width, length, device["postsim"])]
        value = ohms[(model, width, length, "0")]
        wiring = [net_ohms(nets, near, {near}, {near_end}), net_ohms(nets, far, {far_end}, {far})]
        heads = magic_heads(device)
        stacks = sum(wiring) - heads
        total = drawn + sum(wiring)
        print(f"{label:7s} {drawn:8.2f} {value:9.2f} {wiring[0]:9.3f} {wiring[1]:9.3f} {heads:7.3f}"
              f" {stacks:7.3f} {100 * stacks / value:7.2f}% {total:9.2f} {total / value:9.4f}")


if __name__ == "__main__":
    main()
