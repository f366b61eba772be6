"""Plots of the ALNIS testbenches from their ngspice raw files.

Run as ``python3 -m alnis.plots KIND RAW PNG`` with KIND one of eye, ac or step. The figures that
alnis.measure gives for the same raw file are printed as ``name = value`` lines, and the plot is
saved as a PNG of 600 x 400 pixels.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.collections import LineCollection
from matplotlib.figure import Figure

from alnis import measure, rawfile
from alnis.measure import MeasureError
from alnis.rawfile import RawFileError

SIZE = (6.0, 4.0)
DPI = 100
SAMPLES_PER_UI = 64


def _checked(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures


def _figure():
    # a bare Agg canvas, so no display or pyplot backend is involved
    figure = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return figure, axes


def _save(figure, png):
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)


# eye

def _crossing_phase(time, output, ui, skip):
    """Mean phase of the zero crossings after skip, in seconds from the unit interval grid."""
    after = time >= skip
    t, v = time[after], output[after]
    index = np.nonzero((v[1:] > 0) != (v[:-1] > 0))[0]
    if len(index) == 0:
        raise MeasureError("the output never changes sign, there is no eye")
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    crossings = t0 - v0 * (t1 - t0) / (v1 - v0)

    # circular mean, so crossings on both sides of the grid point do not average to mid-bit
    angle = np.angle(np.mean(np.exp(2j * np.pi * (crossings - skip) / ui)))
    return (angle % (2 * np.pi)) / (2 * np.pi) * ui


def plot_eye(time, output, png, ui=100e-12, skip=5e-9):
    time, output = measure._unique_time(np.asarray(time, dtype=float), np.asarray(output, dtype=float))
    figures = _checked(measure.eye_figures(time, output, ui=ui, skip=skip))

    # traces two unit intervals wide, with the crossings at 0, 1 and 2 UI
    start = skip + _crossing_phase(time, output, ui, skip)
    width = 2 * SAMPLES_PER_UI
    traces = int((time[-1] - start) // (2 * ui))
    grid = start + np.arange(traces * width + 1) * (ui / SAMPLES_PER_UI)
    values = 1000.0 * np.interp(grid, time, output)
    offset = 1e12 * np.arange(width + 1) * (ui / SAMPLES_PER_UI)
    segments = [np.column_stack([offset, values[k * width:k * width + width + 1]]) for k in range(traces)]

    figure, axes = _figure()
    axes.add_collection(LineCollection(segments, linewidths=0.6, colors="tab:blue", alpha=0.35))
    axes.set_xlim(0.0, offset[-1])
    margin = 0.1 * (np.max(values) - np.min(values))
    axes.set_ylim(np.min(values) - margin, np.max(values) + margin)
    axes.axhline(0.0, color="0.4", linewidth=0.5)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("v(outp) - v(outn) (mV)")
    axes.set_title(
        f"eye {figures['eye_mv']:.0f} mV, swing {figures['swing_mvppd']:.0f} mVppd ({figures['eye_pct']:.1f} %)",
        fontsize=10,
    )
    _save(figure, png)
    return figures


# ac

def plot_ac(frequency, gain, png):
    figures = _checked(measure.ac_figures(frequency, gain))
    gain_db = 20.0 * np.log10(np.abs(gain))

    figure, axes = _figure()
    axes.semilogx(frequency / 1e9, gain_db, color="tab:blue", linewidth=1.0)
    axes.axhline(figures["gain_db"] - 3.0, color="0.4", linewidth=0.5, linestyle="--")
    axes.axvline(figures["bw_ghz"], color="tab:red", linewidth=0.6, linestyle="--")
    axes.plot([20.0], [figures["gain_db"] - figures["atten20_db"]], "o", color="tab:red", markersize=4)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(
        f"gain {figures['gain_db']:.2f} dB, bandwidth {figures['bw_ghz']:.2f} GHz, "
        f"{figures['atten20_db']:.1f} dB down at 20 GHz",
        fontsize=10,
    )
    _save(figure, png)
    return figures


# step

def plot_step(time, input_signal, output, png):
    figures = _checked(measure.step_figures(time, input_signal, output))

    figure, axes = _figure()
    axes.plot(1e9 * time, 1000.0 * input_signal, color="0.6", linewidth=0.8, linestyle="--", label="input")
    axes.plot(1e9 * time, 1000.0 * output, color="tab:blue", linewidth=1.0, label="output")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential voltage (mV)")
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(
        f"rise {figures['rise_ps']:.1f} ps, overshoot {figures['overshoot_pct']:.2f} %, "
        f"undershoot {figures['undershoot_pct']:.2f} %",
        fontsize=10,
    )
    _save(figure, png)
    return figures


# command line

def _eye(arguments):
    time, (outp, outn) = rawfile.read(arguments.raw, ["v(outp)", "v(outn)"], axis="time")
    return plot_eye(time, outp - outn, arguments.png, ui=arguments.ui, skip=arguments.skip)


def _ac(arguments):
    frequency, (inp, inn, outp, outn) = rawfile.read(
        arguments.raw, ["v(inp)", "v(inn)", "v(outp)", "v(outn)"], axis="frequency"
    )
    drive = inp - inn
    if np.any(drive == 0):
        raise MeasureError("the differential input is zero at some frequency")
    return plot_ac(frequency, (outp - outn) / drive, arguments.png)


def _step(arguments):
    time, (inp, inn, outp, outn) = rawfile.read(arguments.raw, ["v(inp)", "v(inn)", "v(outp)", "v(outn)"], axis="time")
    return plot_step(time, inp - inn, outp - outn, arguments.png)


KINDS = {"eye": _eye, "ac": _ac, "step": _step}


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m alnis.plots", description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=sorted(KINDS), help="plot to draw")
    parser.add_argument("raw", help="ngspice raw file")
    parser.add_argument("png", help="PNG file to write")
    parser.add_argument("--ui", type=float, default=100e-12, help="eye unit interval, s")
    parser.add_argument("--skip", type=float, default=5e-9, help="eye start-up time left out, s")
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        if arguments.ui <= 0 or arguments.skip < 0:
            raise MeasureError("--ui must be positive and --skip not negative")
        figures = KINDS[arguments.kind](arguments)
    except (RawFileError, OSError) as error:
        print(f"alnis.plots {arguments.kind}: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"alnis.plots {arguments.kind}: {arguments.raw}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {measure._plain(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
