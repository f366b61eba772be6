"""Figures of the ALNIS testbenches from their ngspice raw files.

Run as ``python3 -m alnis.measure BENCH`` with SIGNOFF_DIR set to the run folder. The figures
are printed as ``name = value`` lines, one per figure.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from alnis import rawfile
from alnis.rawfile import RawFileError


class MeasureError(Exception):
    pass


def _db(value):
    return 20.0 * np.log10(np.abs(value))


def _interp_log(frequency, values, target):
    return float(np.interp(math.log10(target), np.log10(frequency), values))


def _check_sweep(frequency):
    if len(frequency) < 2:
        raise MeasureError("the sweep has fewer than two points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies are not positive and rising")


def _check_time(time):
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("the time axis is not rising")


def _unique_time(time, *signals):
    # ngspice repeats a time point at some breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    return (time[keep],) + tuple(signal[keep] for signal in signals)


def _first_crossing(time, values, level, start):
    """Time at which values first reach level (rising) at or after index start, or None."""
    above = np.nonzero(values[start:] >= level)[0]
    if len(above) == 0:
        return None
    index = start + above[0]
    if index == start:
        return float(time[index])
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def _mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    return float(np.trapezoid(level, grid) / (stop - start))


# ac

AC_VALID_HZ = 200e6
MIDBAND_HZ = (100e6, 300e6)


def ac_figures(frequency, gain, dc_gain=None):
    """Gain, -3 dB bandwidth, attenuation at 20 GHz and thermal doublet of a complex transfer function.

    With dc_gain (from a .dc slope) the figures are taken against it, and the -3 dB point is
    searched from 200 MHz up, because ngspice's AC analysis gets the npn13G2's self-heating wrong
    below that. Without it the first sweep point is the reference.
    """
    frequency = np.asarray(frequency, dtype=float)
    _check_sweep(frequency)
    gain_db = _db(gain)
    if not np.all(np.isfinite(gain_db)):
        raise MeasureError("the gain is zero or not finite at some frequency")

    if dc_gain is None:
        reference, start = float(gain_db[0]), 1
    else:
        if not math.isfinite(dc_gain) or dc_gain == 0:
            raise MeasureError("the dc gain is zero or not finite")
        reference = 20.0 * math.log10(abs(dc_gain))
        start = int(np.searchsorted(frequency, AC_VALID_HZ))
        if start >= len(frequency):
            raise MeasureError(f"the sweep ends below {AC_VALID_HZ:.4g} Hz")
        start = max(start, 1)

    below = np.nonzero(gain_db[start:] <= reference - 3.0)[0]
    if len(below) == 0:
        raise MeasureError(f"the gain never falls 3 dB below {reference:.3f} dB up to {frequency[-1]:.4g} Hz")
    index = below[0] + start
    log_bw = np.interp(
        reference - 3.0,
        [gain_db[index], gain_db[index - 1]],
        np.log10([frequency[index], frequency[index - 1]]),
    )

    corner = 20e9
    if not frequency[0] <= corner <= frequency[-1]:
        raise MeasureError(f"20 GHz is outside the sweep ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")

    # mid-band: above the thermal pole and zero, below the signal band
    band = (frequency >= MIDBAND_HZ[0]) & (frequency <= MIDBAND_HZ[1])
    if np.count_nonzero(band) < 2:
        raise MeasureError(f"fewer than two sweep points from {MIDBAND_HZ[0]:.4g} to {MIDBAND_HZ[1]:.4g} Hz")
    midband = float(np.mean(gain_db[band]))
    return {
        "gain_db": reference,
        "midband_db": midband,
        "bw_ghz": float(10.0 ** log_bw / 1e9),
        "atten20_db": float(reference - _interp_log(frequency, gain_db, corner)),
        "doublet_db": reference - midband,
    }


# step

def _input_edges(time, signal):
    """Edges of the input as (mid-level time, direction +1 up or -1 down, time it leaves 10%)."""
    high, low = float(np.max(signal)), float(np.min(signal))
    if high - low <= 0:
        raise MeasureError("the input never moves")
    middle = 0.5 * (high + low)
    band = 0.1 * (high - low)

    # hysteresis keeps noise on a slow edge from counting twice
    edges = []
    state = 1 if signal[0] > middle else -1
    for index in range(1, len(signal)):
        if state < 0 and signal[index] > middle + band or state > 0 and signal[index] < middle - band:
            state = -state
            last = index
            while last > 0 and (signal[last - 1] - middle) * state > 0:
                last -= 1
            t0, t1 = time[last - 1], time[last]
            v0, v1 = signal[last - 1], signal[last]
            crossing = float(t0 + (middle - v0) * (t1 - t0) / (v1 - v0))

            # the output can already move while the input ramps, so its window opens at 10%
            leave = middle - state * 0.4 * (high - low)
            first = last
            while first > 0 and (signal[first - 1] - leave) * state > 0:
                first -= 1
            if first == 0:
                begin = float(time[0])
            else:
                t0, t1 = time[first - 1], time[first]
                v0, v1 = signal[first - 1], signal[first]
                begin = float(t0 + (leave - v0) * (t1 - t0) / (v1 - v0))
            edges.append((crossing, state, begin))
    return edges


def _edge_figures(time, output, edge, begin, previous, following):
    start = _mean(time, output, begin - 0.2 * (begin - previous), begin)
    final = _mean(time, output, following - 0.2 * (following - edge), following)
    step = final - start
    if step == 0:
        raise MeasureError(f"the output does not move at the edge at {edge:.4g} s")

    # in the step's own direction every edge reads as a rising one
    sense = 1.0 if step > 0 else -1.0
    size = abs(step)
    window = (time >= begin) & (time <= following)
    t = time[window]
    normal = sense * (output[window] - start) / size

    t20, t50, t80 = (_first_crossing(t, normal, level, 0) for level in (0.2, 0.5, 0.8))
    if t50 is None or t20 is None or t80 is None:
        raise MeasureError(f"the output does not cross 80% of its step after the edge at {edge:.4g} s")

    before = t <= t50
    after = t >= t50
    undershoot = max(0.0, float(np.max(-normal[before]))) if np.any(before) else 0.0
    overshoot = max(0.0, float(np.max(normal[after] - 1.0)))
    return {"undershoot": undershoot, "overshoot": overshoot, "rise": t80 - t20, "step": step}


def step_figures(time, input_signal, output):
    """Undershoot and overshoot (worst edge, %) and 20-80% rise (ps) of a differential step."""
    time, input_signal, output = _unique_time(
        np.asarray(time, dtype=float), np.asarray(input_signal, dtype=float), np.asarray(output, dtype=float)
    )
    _check_time(time)
    edges = _input_edges(time, input_signal)
    if not any(direction > 0 for _, direction, _ in edges) or not any(direction < 0 for _, direction, _ in edges):
        raise MeasureError(f"the input needs a rising and a falling edge, it has {len(edges)} edges")

    previous = [float(time[0])] + [edge for edge, _, _ in edges[:-1]]
    following = [begin for _, _, begin in edges[1:]] + [float(time[-1])]
    results = []
    for (edge, direction, begin), before, after in zip(edges, previous, following):
        figures = _edge_figures(time, output, edge, begin, before, after)
        results.append((direction, figures))

    rises = {+1: [], -1: []}
    for direction, figures in results:
        rises[direction].append(figures["rise"])
    return {
        "undershoot_pct": 100.0 * max(figures["undershoot"] for _, figures in results),
        "overshoot_pct": 100.0 * max(figures["overshoot"] for _, figures in results),
        "rise_ps": 1e12 * float(np.mean([figures["rise"] for _, figures in results])),
        "rise_up_ps": 1e12 * float(np.mean(rises[+1])),
        "rise_down_ps": 1e12 * float(np.mean(rises[-1])),
    }


# hd3

def hd3_figures(time, output, f0=1e9, periods=8, samples_per_period=256):
    """Third harmonic (dBc) and fundamental (mVppd) over the last periods of a tone."""
    time, output = _unique_time(np.asarray(time, dtype=float), np.asarray(output, dtype=float))
    _check_time(time)
    span = periods / f0
    stop = float(time[-1])
    start = stop - span
    if start < time[0]:
        raise MeasureError(f"the run is {stop - time[0]:.4g} s long, {periods} periods of {f0:.4g} Hz need {span:.4g} s")

    count = periods * samples_per_period
    grid = start + np.arange(count) * (span / count)
    first_index = max(0, int(np.searchsorted(time, start)) - 4)
    spline = CubicSpline(time[first_index:], output[first_index:])
    spectrum = np.fft.rfft(spline(grid)) * (2.0 / count)
    first = abs(spectrum[periods])
    third = abs(spectrum[3 * periods])
    if first == 0:
        raise MeasureError(f"there is no tone at {f0:.4g} Hz")
    if third == 0:
        raise MeasureError(f"the third harmonic at {3 * f0:.4g} Hz is exactly zero")
    return {"hd3_dbc": float(_db(third / first)), "vout_mvppd": float(2000.0 * first)}


# rl

def rl_figures(frequency, voltage, itest=1.0, fmax=7.5e9, reference=100.0):
    """Worst differential return loss (dB) from the lowest frequency up to fmax."""
    frequency = np.asarray(frequency, dtype=float)
    _check_sweep(frequency)
    if frequency[-1] < fmax * (1 - 1e-9):
        raise MeasureError(f"the sweep ends at {frequency[-1]:.4g} Hz, below {fmax:.4g} Hz")
    if frequency[0] > fmax:
        raise MeasureError(f"the sweep starts at {frequency[0]:.4g} Hz, above {fmax:.4g} Hz")

    impedance = np.asarray(voltage) / itest
    reflection = (impedance - reference) / (impedance + reference)
    with np.errstate(divide="ignore"):
        loss = -_db(reflection)
    if np.any(np.isnan(loss)):
        raise MeasureError("the impedance is not finite at some frequency")

    # the band edge rarely falls on a sweep point, so the loss there is interpolated
    band = frequency <= fmax
    worst = min(float(np.min(loss[band])), _interp_log(frequency, loss, fmax))
    if math.isinf(worst):
        raise MeasureError("the port reflects nothing in the band, the return loss is infinite")
    return {"rl_db": worst}


# prbs

def eye_figures(time, output, ui=100e-12, skip=5e-9, phases=64):
    """Vertical eye opening (mV), swing (mVppd) and their ratio (%) of an NRZ waveform."""
    time, output = _unique_time(np.asarray(time, dtype=float), np.asarray(output, dtype=float))
    _check_time(time)
    bits = int(math.floor((time[-1] - skip) * (1 + 1e-12) / ui))
    if skip < time[0] or bits < 16:
        raise MeasureError(f"fewer than 16 unit intervals after {skip:.4g} s")

    grid = skip + np.arange(bits * phases) * (ui / phases)
    folded = np.interp(grid, time, output).reshape(bits, phases)

    # first pass, bits decided by sign at each phase, finds the centre of the eye
    openings = []
    for phase in range(phases):
        column = folded[:, phase]
        high, low = column[column > 0], column[column <= 0]
        openings.append(np.min(high) - np.max(low) if len(high) and len(low) else -np.inf)
    centre = int(np.argmax(openings))
    if not np.isfinite(openings[centre]):
        raise MeasureError("the output never changes sign, there is no eye")

    # second pass, bits decided at the centre, scans one unit interval around it
    decided = folded[:, centre] > 0
    flat = folded.reshape(-1)
    best = -np.inf
    for offset in range(-(phases // 2), phases - phases // 2):
        index = np.arange(bits) * phases + centre + offset
        valid = (index >= 0) & (index < len(flat))
        values, ones = flat[index[valid]], decided[valid]
        if np.any(ones) and np.any(~ones):
            opening = np.min(values[ones]) - np.max(values[~ones])
            if opening > best:
                best, best_index, best_ones = opening, index[valid], ones

    values = flat[best_index]
    swing = float(np.mean(values[best_ones]) - np.mean(values[~best_ones]))
    return {"eye_mv": 1000.0 * float(best), "swing_mvppd": 1000.0 * swing, "eye_pct": 100.0 * float(best) / swing}


# command line

def _raw_path(bench, arguments):
    if arguments.raw:
        return Path(arguments.raw)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set and no --raw was given")
    return Path(folder) / f"{bench}.raw"


def read_ac(path):
    """Frequency, differential gain and dc gain of an ac bench: PATH and its .dc sweep PATH_dc.raw."""
    path = Path(path)
    frequency, (inp, inn, outp, outn) = rawfile.read(path, ["v(inp)", "v(inn)", "v(outp)", "v(outn)"], axis="frequency")
    drive = inp - inn
    if np.any(drive == 0):
        raise MeasureError("the differential input is zero at some frequency")
    dc_path = path.with_name(path.stem + "_dc.raw")
    _, (dinp, dinn, doutp, doutn) = rawfile.read(dc_path, ["v(inp)", "v(inn)", "v(outp)", "v(outn)"])
    return frequency, (outp - outn) / drive, dc_slope(dinp - dinn, doutp - doutn)


def _run_ac(path, arguments):
    frequency, gain, dc_gain = read_ac(path)
    return ac_figures(frequency, gain, dc_gain=dc_gain)


def dc_slope(drive, output):
    """Gain from the ends of a .dc sweep of the differential drive."""
    drive, output = np.asarray(drive, dtype=float), np.asarray(output, dtype=float)
    if len(drive) < 2:
        raise MeasureError("the dc sweep has fewer than two points")
    step = drive[-1] - drive[0]
    if step == 0:
        raise MeasureError("the dc sweep does not move the differential input")
    return float((output[-1] - output[0]) / step)


def _run_step(path, arguments):
    time, (inp, inn, outp, outn) = rawfile.read(path, ["v(inp)", "v(inn)", "v(outp)", "v(outn)"], axis="time")
    return step_figures(time, inp - inn, outp - outn)


def _run_hd3(path, arguments):
    time, (outp, outn) = rawfile.read(path, ["v(outp)", "v(outn)"], axis="time")
    return hd3_figures(time, outp - outn, f0=arguments.f0, periods=arguments.periods)


def _run_rl(path, arguments):
    frequency, (outp, outn) = rawfile.read(path, ["v(outp)", "v(outn)"], axis="frequency")
    return rl_figures(frequency, outp - outn, itest=arguments.itest, fmax=arguments.fmax)


def _run_prbs(path, arguments):
    time, (outp, outn) = rawfile.read(path, ["v(outp)", "v(outn)"], axis="time")
    return eye_figures(time, outp - outn, ui=arguments.ui, skip=arguments.skip)


KINDS = {"ac": _run_ac, "step": _run_step, "hd3": _run_hd3, "rl": _run_rl, "prbs": _run_prbs}


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m alnis.measure", description=__doc__.splitlines()[0])
    parser.add_argument("bench", help="bench name, reads $SIGNOFF_DIR/BENCH.raw")
    parser.add_argument("--kind", choices=sorted(KINDS), help="measurement, if the bench is not named after it")
    parser.add_argument("--raw", help="raw file to read in place of $SIGNOFF_DIR/BENCH.raw")
    parser.add_argument("--f0", type=float, default=1e9, help="hd3 tone frequency, Hz")
    parser.add_argument("--periods", type=int, default=8, help="hd3 periods analysed at the end of the run")
    parser.add_argument("--itest", type=float, default=1.0, help="rl test current, A")
    parser.add_argument("--fmax", type=float, default=7.5e9, help="rl upper band edge, Hz")
    parser.add_argument("--ui", type=float, default=100e-12, help="prbs unit interval, s")
    parser.add_argument("--skip", type=float, default=5e-9, help="prbs start-up time left out, s")
    return parser


def _plain(value):
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def main(argv=None):
    arguments = _parser().parse_args(argv)
    kind = arguments.kind or arguments.bench
    path = None
    try:
        if kind not in KINDS:
            raise MeasureError(f"no measurement for bench {kind!r}, use --kind with one of {', '.join(sorted(KINDS))}")
        if arguments.periods < 1 or arguments.f0 <= 0 or arguments.ui <= 0 or arguments.itest == 0:
            raise MeasureError("--f0, --periods and --ui must be positive and --itest non-zero")
        path = _raw_path(arguments.bench, arguments)
        figures = KINDS[kind](path, arguments)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except RawFileError as error:
        print(f"alnis.measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        where = f"{path}: " if path else ""
        print(f"alnis.measure {arguments.bench}: {where}{error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {_plain(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
