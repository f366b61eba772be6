"""Model bench: fits the channel model at the run's corner and prints its figures."""

import argparse
import math
import os
import re
import subprocess
import sys
import time as clock
import zipfile
from pathlib import Path

import numpy as np

from alnis import measure, model, rawfile
from alnis.measure import MeasureError
from alnis.model import Channel, ModelError, Rational
from alnis.rawfile import RawFileError

ROOT = Path(__file__).resolve().parent.parent
FIT_LOW = 100e3
FIT_HIGH = 100e9
NOISE_SEED = 20
EYE_BITS = 127 * 5

# pole counts of each fit, real and complex pairs
ORDERS = {"front": (1, 2), "ladder": (2, 4), "driver": (2, 1), "zin": (1, 1), "zout": (2, 2)}


# decks

def _channel_body(path):
    lines = Path(path).read_text().splitlines()
    inside, body = False, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "alnis":
            inside, ports = True, words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            if words[0][0].lower() not in "xc" or "=" in line:
                raise ModelError(f"{path}: the top cell line {line!r} is not a plain instance or capacitor")
            body.append(words)
    if not body:
        raise ModelError(f"{path}: no .subckt alnis")
    return ports, body


def channel_lines(path, prefix, keep=None):
    """The top cell's instances and wire loads at the deck's top level, inner nets renamed with prefix.

    keep lists the instances that stay (all by default); a wire load stays when its net is still used.
    """
    ports, body = _channel_body(path)
    supplies = {"vcc": "vcc", "vss": "0"}

    def element(name):
        return name[0] + prefix + name[1:]

    def net(name):
        if name in supplies:
            return supplies[name]
        return prefix + name

    instances = [words for words in body if words[0][0].lower() == "x" and (keep is None or words[0] in keep)]
    used = {name for words in instances for name in words[1:-1]}
    lines = [" ".join([element(words[0])] + [net(name) for name in words[1:-1]] + [words[-1]]) for words in instances]
    for words in body:
        if words[0][0].lower() == "c" and all(name in used or name in supplies for name in words[1:3]):
            lines.append(" ".join([element(words[0]), net(words[1]), net(words[2]), words[3]]))
    missing = [port for port in ports if port not in supplies and port not in used and keep is None]
    if missing:
        raise ModelError(f"{path}: ports {', '.join(missing)} of alnis reach no instance")
    return lines


def _deck(title, header, netlist, lines, control):
    return "\n".join([title, f".include {header}", f".include {netlist}", "", "vcc vcc 0 {vdd}", "",
                      *lines, "", ".control", *control, ".endc", ".end", ""])


# the three copies run as three decks, because one operating point of all three together fails
# to converge at fast_hot and ngspice then falls back on a transient operating point for tens of minutes

def channel_deck(header, netlist, top):
    """The channel: ladder and driver sweeps, its noise and the ladder's dc level."""
    return _deck("alnis model blocks: ladder, driver sweep and noise", header, netlist, [
        "* input idle through 50 ohm per side",
        "iref vcc iref dc 200u",
        "vsp sp vcc dc 0 ac 1",
        "vsn sn vcc dc 0",
        "rsp sp inp 50",
        "rsn sn inn 50",
        *channel_lines(top, ""),
        "rload outp outn 100",
        "cpadp outp 0 50f",
        "cpadn outn 0 50f",
        "",
        "* ladder test current, into a1p and out of a1n",
        "itest a1n a1p dc 0 ac 0",
    ], [
        "op",
        "let ladder_level = v(a1p)",
        "print ladder_level",
        "noise v(outp,outn) vsp dec 50 10meg 40g",
        "setplot noise1",
        "write noise.raw onoise_spectrum",
        "setplot const",
        "alter @vsp[acmag] = 0",
        "alter @itest[acmag] = 1",
        f"ac dec 40 {FIT_LOW:g} {FIT_HIGH:g}",
        "write blocks_ac.raw v(a7p) v(a7n) v(outp) v(outn)",
        "dc itest -6m 6m 0.1m",
        "write driver_dc.raw v(a7p) v(a7n) v(outp) v(outn)",
    ])


def front_deck(header, netlist, top, level):
    """The front end alone, its collectors held at the channel's ladder level."""
    return _deck("alnis model blocks: front end", header, netlist, [
        "ifref vcc fe_iref dc 200u",
        "vfp fe_sp vcc dc 0 ac 0.5",
        "vfn fe_sn vcc dc 0 ac 0.5 180",
        "rfp fe_sp fe_inp 50",
        "rfn fe_sn fe_inn 50",
        *channel_lines(top, "fe_", keep={"xbias", "xinbuf", "xpredrv"}),
        f"vcolp fe_a1p 0 dc {level:.6g}",
        f"vcoln fe_a1n 0 dc {level:.6g}",
    ], [
        f"ac dec 40 {FIT_LOW:g} {FIT_HIGH:g}",
        "write front_ac.raw i(vcolp) i(vcoln) v(fe_inp) v(fe_inn)",
    ])


def open_deck(header, netlist, top):
    """The channel without its load but the pads, input idle, for the output impedance."""
    return _deck("alnis model blocks: output impedance", header, netlist, [
        "izref vcc zo_iref dc 200u",
        "rzp vcc zo_inp 50",
        "rzn vcc zo_inn 50",
        *channel_lines(top, "zo_"),
        "czp zo_outp 0 50f",
        "czn zo_outn 0 50f",
        "izo zo_outn zo_outp dc 0 ac 1",
    ], [
        f"ac dec 40 {FIT_LOW:g} {FIT_HIGH:g}",
        "write open_ac.raw v(zo_outp) v(zo_outn)",
    ])


LEVEL = re.compile(r"^ladder_level\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def ladder_level(log):
    found = LEVEL.findall(Path(log).read_text(errors="replace"))
    if len(found) != 1:
        raise ModelError(f"{log}: no single ladder_level line")
    return float(found[0])


PULSE = re.compile(r"^(vs[pn])\s+\S+\s+\S+\s+pulse\(([^)]*)\)", re.IGNORECASE | re.MULTILINE)
SPICE_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"{text!r} is not a number")
    return float(match.group(1)) * SPICE_UNITS.get(match.group(2), 1.0)


def step_deck(header, netlist, top, bench):
    """The step bench as it stands, with the run's models and cells, and its two pulse sources."""
    text = Path(bench).read_text()
    if ".include ip/alnis.sp" not in text:
        raise ModelError(f"{bench}: no '.include ip/alnis.sp' line to replace")
    pulses = {name.lower(): [spice_number(value) for value in values.split()] for name, values in PULSE.findall(text)}
    if set(pulses) != {"vsp", "vsn"} or any(len(values) != 7 for values in pulses.values()):
        raise ModelError(f"{bench}: vsp and vsn must be pulse sources of seven values")
    deck = text.replace(".include ip/alnis.sp", f".include {header}\n.include {netlist}\n.include {top}", 1)
    return deck, pulses


# simulation

FAILED = re.compile(r"^\s*error\b|simulation interrupted|timestep too small|run simulation\(s\) aborted|no simulations run",
                    re.IGNORECASE | re.MULTILINE)


def run_ngspice(deck, folder, name, outputs):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failure = FAILED.search(text)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise ModelError(f"ngspice failed on {path.name} ({reason}), see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise ModelError(f"ngspice wrote no {output}, see {log}")


# fits

def fit_blocks(folder):
    frequency, (a7p, a7n, outp, outn) = rawfile.read(
        folder / "blocks_ac.raw", ["v(a7p)", "v(a7n)", "v(outp)", "v(outn)"], axis="frequency")
    front_frequency, (collector_p, collector_n, front_inp, front_inn) = rawfile.read(
        folder / "front_ac.raw", ["i(vcolp)", "i(vcoln)", "v(fe_inp)", "v(fe_inn)"], axis="frequency")
    open_frequency, (open_outp, open_outn) = rawfile.read(
        folder / "open_ac.raw", ["v(zo_outp)", "v(zo_outn)"], axis="frequency")
    if not (np.array_equal(front_frequency, frequency) and np.array_equal(open_frequency, frequency)):
        raise ModelError("the three ac sweeps do not share their frequencies")

    ladder_voltage = a7p - a7n
    if np.any(ladder_voltage == 0):
        raise ModelError("the ladder output is zero at some frequency")

    # half the collector current difference is the differential Norton current, like the 1 A test current
    responses = {
        "front": (collector_p - collector_n) / 2.0,
        "ladder": ladder_voltage,
        "driver": (outp - outn) / ladder_voltage,
        "zin": 100.0 * (front_inp - front_inn) / (1.0 - (front_inp - front_inn)),
        "zout": open_outp - open_outn,
    }
    fits, errors = {}, {}
    for name, response in responses.items():
        real, complex_pairs = ORDERS[name]
        fits[name], errors[name] = model.fit_rational(frequency, response, real, complex_pairs, constant=name != "ladder")

    sweep, (a7p_dc, a7n_dc, outp_dc, outn_dc) = rawfile.read(folder / "driver_dc.raw", ["v(a7p)", "v(a7n)", "v(outp)", "v(outn)"])
    if len(sweep) < 20:
        raise ModelError(f"the driver sweep has {len(sweep)} points")
    x = a7p_dc - a7n_dc
    y = outp_dc - outn_dc
    centre = int(np.argmin(np.abs(x)))
    compression = model.fit_odd_polynomial(x - x[centre], y - y[centre], order=5)
    residual = y - y[centre] - model.odd_polynomial(compression, x - x[centre])
    errors["compression"] = float(np.max(np.abs(residual)) / np.max(np.abs(y - y[centre])))

    noise_frequency, (density,) = rawfile.read(folder / "noise.raw", ["onoise_spectrum"], axis="frequency")
    channel = Channel(fits["front"], fits["ladder"], compression, fits["driver"],
                      noise_frequency, np.abs(density))
    return channel, fits, errors, frequency


def save(path, channel, fits, corner):
    arrays = {"corner": np.array(corner), "compression": channel.compression,
              "noise_frequency": channel.noise_frequency, "noise_density": channel.noise_density}
    for name, rational in fits.items():
        arrays[f"{name}_poles"] = rational.poles
        arrays[f"{name}_residues"] = rational.residues
        arrays[f"{name}_constant"] = np.array(rational.constant)
    np.savez(path, **arrays)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file, run the model bench first")
    try:
        data = np.load(path)
        fits = {name: Rational(data[f"{name}_poles"], data[f"{name}_residues"], float(data[f"{name}_constant"]))
                for name in ORDERS}
        channel = Channel(fits["front"], fits["ladder"], data["compression"], fits["driver"],
                          data["noise_frequency"], data["noise_density"])
        corner = str(data["corner"])
    except (OSError, EOFError, KeyError, ValueError, zipfile.BadZipFile) as error:
        raise ModelError(f"{path}: unreadable model ({type(error).__name__}: {error})") from error
    return channel, fits, corner


def touchstone(path, channel, fits, frequency):
    import skrf

    reference = 100.0
    s21 = 2.0 * channel.small_signal(frequency)
    zin = fits["zin"].response(frequency)
    zout = fits["zout"].response(frequency)
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = (zin - reference) / (zin + reference)
    s[:, 1, 0] = s21
    s[:, 1, 1] = (zout - reference) / (zout + reference)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=reference,
                           name=Path(path).stem)
    network.write_touchstone(str(Path(path).with_suffix("")), form="ri")
    return network


# figures

def figures(folder, corner, step_pulses):
    started = clock.monotonic()
    channel, fits, errors, frequency = fit_blocks(folder)

    time, (inp, inn, outp, outn) = rawfile.read(folder / "step.raw", ["v(inp)", "v(inn)", "v(outp)", "v(outn)"], axis="time")
    transistor = measure.step_figures(time, inp - inn, outp - outn)

    step = 0.5e-12
    grid = np.arange(0.0, float(time[-1]), step)
    source = model.pulse(grid, *step_pulses["vsp"]) - model.pulse(grid, *step_pulses["vsn"])
    modelled = measure.step_figures(grid, source, channel.output(step, source))

    _, _, eye = channel.eye(7, EYE_BITS, seed=NOISE_SEED)
    zeros = model.coupling_zeros(fits["ladder"], FIT_HIGH)
    in_band = channel.driver.dc_gain
    coefficients = channel.compression / channel.compression[0]
    out_amplitude = 0.3
    save(folder / "model.npz", channel, fits, corner)
    touchstone(folder / f"alnis_{corner}.s2p", channel, fits, frequency[frequency <= 40e9])
    return {
        "front_gm_ms": 1e3 * abs(fits["front"].dc_gain),
        "front_fit_err_pct": 100 * errors["front"],
        "ladder_z_ohm": fits["ladder"].dc_gain,
        "ladder_fit_err_pct": 100 * errors["ladder"],
        "ladder_zero_pos_ghz": zeros["zero_pos_hz"] / 1e9,
        "ladder_zero_neg_ghz": zeros["zero_neg_hz"] / 1e9,
        "ladder_notch_ghz": zeros["notch_hz"] / 1e9,
        "ladder_notch_sigma_ghz": zeros["notch_sigma_hz"] / 1e9,
        "ladder_undershoot_pct": model.step_undershoot(fits["ladder"]),
        "driver_gain": abs(in_band),
        "driver_fit_err_pct": 100 * errors["driver"],
        "driver_c3_per_v2": float(coefficients[1]),
        "driver_c5_per_v4": float(coefficients[2]),
        "driver_poly_err_pct": 100 * errors["compression"],
        "driver_hd3_dbc": model.hd3_dbc(coefficients, out_amplitude / abs(channel.compression[0])),
        "zout_fit_err_pct": 100 * errors["zout"],
        "noise_uvrms": 1e6 * model.integrated_rms(channel.noise_frequency, channel.noise_density, 10e6, 10e9),
        "rise_transistor_ps": transistor["rise_ps"],
        "rise_model_ps": modelled["rise_ps"],
        "rise_err_pct": 100 * abs(modelled["rise_ps"] - transistor["rise_ps"]) / transistor["rise_ps"],
        "undershoot_model_pct": modelled["undershoot_pct"],
        "eye_mv": eye["eye_mv"],
        "swing_mvppd": eye["swing_mvppd"],
        "eye_pct": eye["eye_pct"],
        "fit_seconds": clock.monotonic() - started,
    }


def _plain(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alnis.modelbench", description=__doc__.splitlines()[0])
    parser.add_argument("--step-bench", default=str(ROOT / "benches/step.sp"), help="transistor step deck")
    parser.add_argument("--top", default=str(ROOT / "ip/alnis.sp"), help="the top cell")
    arguments = parser.parse_args(argv)

    try:
        names = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("DIR", "HEADER", "NETLIST", "CORNER")}
        unset = [f"SIGNOFF_{key}" for key, value in names.items() if not value]
        if unset:
            raise ModelError(f"{', '.join(unset)} not set; the bench runs under signoff")
        folder = Path(names["DIR"])
        started = clock.monotonic()

        header, netlist = names["HEADER"], names["NETLIST"]
        run_ngspice(channel_deck(header, netlist, arguments.top), folder, "blocks",
                    ["blocks_ac.raw", "driver_dc.raw", "noise.raw"])
        level = ladder_level(folder / "blocks.log")
        run_ngspice(front_deck(header, netlist, arguments.top, level), folder, "front", ["front_ac.raw"])
        run_ngspice(open_deck(header, netlist, arguments.top), folder, "open", ["open_ac.raw"])
        deck, pulses = step_deck(names["HEADER"], names["NETLIST"], arguments.top, arguments.step_bench)
        run_ngspice(deck, folder, "step", ["step.raw"])
        simulated = clock.monotonic() - started

        results = figures(folder, names["CORNER"], pulses)
        results["sim_seconds"] = simulated
        for name, value in results.items():
            if not math.isfinite(value):
                raise ModelError(f"{name} is not finite")
    except (ModelError, MeasureError, RawFileError) as error:
        print(f"alnis.modelbench: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {_plain(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
