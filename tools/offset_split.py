#!/usr/bin/env python3
"""Split the output offset by block: the offset samples with one block's mismatch at a time."""

import argparse
import csv
import json
import math
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from datetime import date
from pathlib import Path

BLOCKS = ["alnis_inbuf", "alnis_predrv", "alnis_ladder", "alnis_outdrv", "alnis_bias"]
DEVICES = {"npn13g2", "rsil", "rppd", "rhigh", "cap_cmim"}
ROW = "offset_sigma"

# device groups of the split-tail stages, by instance name
GROUPS = {
    "alnis_outdrv": {"pair": ("xqp", "xqn"), "tails": ("xqt",), "resistors": ("xr",), "capacitors": ("xc",),
                     "dummies": ("xqd",)},
    "alnis_predrv": {"pair": ("xqp", "xqn"), "tails": ("xqt",), "resistors": ("xr",), "capacitors": ("xc",)},
}
MECHANISM = {
    "pair": (
        "The pair's Vbe mismatch is an offset at the stage's input, so it reaches the output "
        "multiplied by the gain of that stage and of any stage after it. Each split tail feeds one "
        "side only, so a tail's current mismatch appears directly as a differential current, and "
        "the figures show this to be the smaller part here."
    ),
    "tails": (
        "Each split tail feeds one side only, so a mismatch between the two tail currents appears "
        "directly as a differential current at the stage's output."
    ),
}

# signoff fails these checks of kind models when no row is binding, and every row here is a stretch row
LIBERTY_CHECKS = {"logic", "liberty", "arcs", "reference"}
UNBOUND = "needs models.no_liberty and a binding [[spec]] row"


class SplitError(Exception):
    pass


def instances(text):
    """Each logical SPICE line with its continuations, and the kit device it calls, if any."""
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    for group in groups:
        tokens = " ".join(line.lstrip("+") for line in group).split()
        names = [token for token in tokens[1:] if "=" not in token]
        kit = bool(tokens) and tokens[0][0] in "xX" and bool(names) and names[-1].lower() in DEVICES
        yield group, tokens[0].lower() if kit else None


def switch_off(text, keep):
    """Set mm_ok=0 on every kit device whose instance name keep() refuses."""
    out = []
    for group, name in instances(text):
        if name and not keep(name):
            if any(re.search(r"(?i)\bmm_ok=", line) for line in group):
                group = [re.sub(r"(?i)\bmm_ok=\S+", "mm_ok=0", line) for line in group]
            else:
                group[-1] = group[-1].rstrip() + " mm_ok=0"
        out += group
    return "\n".join(out) + "\n"


def kit_names(text):
    return [name for _, name in instances(text) if name]


def check_sources(root):
    missing = [block for block in BLOCKS if not (root / "ip" / f"{block}.sp").is_file()]
    if missing:
        raise SplitError(f"no schematic for {', '.join(missing)} in ip/")
    for source in sorted((root / "ip").glob("*.sp")):
        if source.stem not in BLOCKS and kit_names(source.read_text()):
            raise SplitError(f"{source} holds kit devices but is none of the blocks {BLOCKS}")
    devices = {block: kit_names((root / "ip" / f"{block}.sp").read_text()) for block in BLOCKS}
    empty = [block for block, names in devices.items() if not names]
    if empty:
        raise SplitError(f"no kit device with mismatch in {', '.join(empty)}")
    return devices


def write_copy(root, folder, block, prefixes=None):
    """ip/ with the mismatch of one block on, or of those of its devices that start with prefixes."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kept = 0
    for source in sorted((root / "ip").glob("*.sp")):
        text = source.read_text()
        if source.stem in BLOCKS:
            def keep(name):
                return source.stem == block and (prefixes is None or name.startswith(prefixes))
            kept += sum(1 for name in kit_names(text) if keep(name))
            text = switch_off(text, keep)
        (folder / source.name).write_text(text)
    if not kept:
        raise SplitError(f"no kit device of {block} starts with {prefixes}")
    return kept


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def table(name, entries):
    lines = [f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def write_config(path, name, schematic, project, limits):
    corner = next((c for c in limits.get("corner", []) if c["name"] == "tt"), None)
    bench = next((b for b in project.get("bench", []) if b["name"] == "offset"), None)
    row = next((r for r in limits.get("spec", []) if r["name"] == "offset"), None)
    if not corner or not bench or not row:
        raise SplitError("the tt corner, the offset bench or the offset row is missing from the configuration")

    spec = {
        "name": ROW,
        "figure": row["figure"],
        "samples": row["samples"],
        "statistic": "sigma",
        "stretch": True,
        "unit": row.get("unit", "mV"),
        "about": "differential output offset at zero input, sigma of the fixed-seed samples",
    }
    text = "\n".join([
        f"name = {toml_value(name)}",
        'kind = "models"',
        f"kit = {toml_value(limits['kit'])}",
        "",
        table("models", {"no_liberty": limits["models"]["no_liberty"]}),
        table("library", {"cells": project["library"]["cells"], "schematic": schematic}),
        table("spice", project["spice"]),
        table("[corner]", corner),
        table("[bench]", {key: bench[key] for key in ("name", "deck") if key in bench}),
        table("[spec]", spec),
    ])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return row["samples"]


def accepted(path):
    """A pass, or a fail only of the Liberty checks, which a run whose one row is a stretch row gets."""
    try:
        report = json.loads(path.read_text())
        checks = report["checks"]
        if report["verdict"] == "PASS":
            return True
        for name, check in checks.items():
            if check["status"] in ("pass", "n/a"):
                continue
            if name in LIBERTY_CHECKS and all(UNBOUND in item["text"] for item in check["items"]):
                continue
            return False
        return any(note.startswith(f"stretch row {ROW}, measured") for note in checks["spec"]["notes"])
    except (OSError, ValueError, KeyError, TypeError):
        return False


def sigma(out, samples):
    path = out / "spec" / "values.csv"
    if not path.is_file():
        raise SplitError(f"no values file at {path}")
    try:
        with open(path, newline="") as handle:
            records = [r for r in csv.DictReader(handle) if r.get("row") == ROW]
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        raise SplitError(f"{path} is unreadable: {error}")
    if len(records) != 1:
        raise SplitError(f"{path} holds {len(records)} values of row {ROW}, expected one")
    record = records[0]
    if f"sigma of {samples} samples" not in record.get("where", ""):
        raise SplitError(f"{path}: row {ROW} is not a sigma of {samples} samples ({record.get('where')})")
    if record.get("netlist") != "schematic":
        raise SplitError(f"{path}: row {ROW} was not simulated on the schematic")
    try:
        value = float(record["value"])
    except (KeyError, TypeError, ValueError):
        raise SplitError(f"{path}: row {ROW} has no number")
    if not math.isfinite(value):
        raise SplitError(f"{path}: row {ROW} is {value}")
    return value


def simulate(label, schematic, out, context):
    project, limits, jobs = context
    config = out / f"{label}.toml"
    samples = write_config(config, f"offset_split_{label}", schematic, project, limits)
    run = out / label / "run"
    log = out / f"{label}.log"
    command = ["signoff", "run", "-j", str(jobs), "--out", str(run), str(config)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    lines = result.stdout.strip().splitlines()
    if result.returncode not in (0, 1) or not accepted(run / "report.json"):
        raise SplitError(f"{config}: {lines[-1] if lines else 'no verdict'} (log in {log})")
    value = sigma(run, samples)
    print(f"{label}: sigma {value:.4g} mV", flush=True)
    return value, samples


def commit(root):
    result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SplitError("git rev-parse failed: " + result.stderr.strip())
    changed = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--", "ip", "benches/offset.sp"],
                             capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes in ip/ or the offset bench" if changed else "")


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def document(values, groups, devices, samples, made):
    squares = {block: values[block] ** 2 for block in BLOCKS}
    total = sum(squares.values())
    ranked = sorted(BLOCKS, key=lambda block: -values[block])
    first, second = ranked[0], ranked[1]

    rows = [(block, str(len(devices[block])), f"{values[block]:.2f}", f"{100 * squares[block] / total:.0f}")
            for block in ranked]
    rows.append(("root-sum-square of the five", "", f"{math.sqrt(total):.2f}", "100"))
    rows.append(("every block (full run)", str(sum(len(names) for names in devices.values())),
                 f"{values['all']:.2f}", ""))
    blocks = list_table(("mismatch on", "kit devices", "sigma (mV)", "share of the variance sum (%)"), rows)

    parts = sorted(groups, key=lambda group: -groups[group][0])
    inside = list_table((f"mismatch on, in {first}", "kit devices", "sigma (mV)"),
                        [(group, str(groups[group][1]), f"{groups[group][0]:.2f}") for group in parts])
    explanation = (f"The largest contributor is {first}, followed by {second}. Runs of {first} with the "
                   f"mismatch of one group of its devices at a time, in the table below, show that its "
                   f"{parts[0]} gives the most. " + MECHANISM.get(parts[0], ""))
    error = 100 / math.sqrt(2 * (samples - 1))

    return "\n".join([
        "Offset split by block",
        "=====================",
        "",
        "The differential output offset of ALNIS at zero input is reported by the locked row offset",
        f"over {samples} fixed-seed mismatch samples at typical (bench offset). To show where it comes",
        "from, the same bench is run on the same seeds with the mismatch of one block at a time. In",
        "each run every npn13G2, rsil, rppd, rhigh and cap_cmim instance of the other blocks carries",
        "mm_ok=0, which the kit's mismatch libraries read as a device without mismatch (cap_cmim takes",
        "the same switch). The runs use the schematics, because an extracted netlist cannot carry",
        "mm_ok.",
        "",
        *blocks,
        "",
        *textwrap.wrap(explanation, 96),
        "",
        *inside,
        "",
        "ngspice draws no random number for a device whose mismatch is off, so in each run the",
        "devices that keep their mismatch take the first draws of every seed rather than the draws",
        "they get in the full run (alnis_bias, expanded first, keeps its own). The sigmas are",
        f"therefore independent estimates from {samples} samples each, each with a sampling error of",
        f"about {error:.0f}%, so the root-sum-square and the full run's sigma agree only within those",
        "errors.",
        "",
        *textwrap.wrap(f"Figures from ``make offset-split`` ({samples} samples at tt, a signoff run of "
                       f"each configuration under build/offset_split/) on {made}.", 96),
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/offset_split")
    parser.add_argument("--doc", default="doc/offset_split.rst")
    parser.add_argument("--config", default="signoff/alnis.toml")
    parser.add_argument("--limits", default="signoff/alnis.limits.toml")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()

    root = Path.cwd()
    out = Path(args.out)
    try:
        context = (tomllib.loads(Path(args.config).read_text()),
                   tomllib.loads(Path(args.limits).read_text()), args.jobs)
        devices = check_sources(root)

        values = {}
        for block in BLOCKS:
            write_copy(root, out / block / "ip", block)
            values[block], samples = simulate(block, f"{out}/{block}/ip/{{cell}}.sp", out, context)
        values["all"], _ = simulate("all", context[0]["library"]["schematic"], out, context)

        leader = max(BLOCKS, key=lambda block: values[block])
        if leader not in GROUPS:
            raise SplitError(f"{leader} leads and tools/offset_split.py has no device groups for it")
        covered = sum(1 for name in devices[leader] if name.startswith(sum(GROUPS[leader].values(), ())))
        if covered != len(devices[leader]):
            raise SplitError(f"the device groups of {leader} cover {covered} of its {len(devices[leader])} kit devices")
        groups = {}
        for group, prefixes in GROUPS[leader].items():
            label = f"{leader}_{group}"
            count = write_copy(root, out / label / "ip", leader, prefixes)
            groups[group] = (simulate(label, f"{out}/{label}/ip/{{cell}}.sp", out, context)[0], count)

        made = f"{date.today().isoformat()}, on commit {commit(root)}"
        Path(args.doc).write_text(document(values, groups, devices, samples, made))
    except (SplitError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"offset split: {error}")
    print(f"wrote {args.doc}")


if __name__ == "__main__":
    main()
