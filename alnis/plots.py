"""Plots of the ALNIS testbenches from their ngspice raw files, and of the channel model's eye."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.collections import LineCollection
from matplotlib.figure import Figure

from alnis import measure, modelbench, rawfile
from alnis.measure import MeasureError
from alnis.model import ModelError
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


def plot_eye(time, output, png, ui=100e-12, skip=5e-9, label=""):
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
        f"{label}eye {figures['eye_mv']:.0f} mV, swing {figures['swing_mvppd']:.0f} mVppd ({figures['eye_pct']:.1f} %)",
        fontsize=10,
    )
    _save(figure, png)
    return figures


def plot_model_eye(channel, png, ui=100e-12, skip_bits=127):
    # the model bench's own pattern and noise seed, so the title repeats its eye_mv and swing_mvppd
    time, output, _ = channel.eye(7, modelbench.EYE_BITS, ui=ui, skip_bits=skip_bits, seed=modelbench.NOISE_SEED)
    return plot_eye(time, output, png, ui=ui, skip=skip_bits * ui, label="model, ")


# ac

def plot_ac(frequency, gain, dc_gain, png):
    figures = _checked(measure.ac_figures(frequency, gain, dc_gain=dc_gain))
    gain_db = 20.0 * np.log10(np.abs(gain))

    # below about 200 mhz ngspice's ac analysis gets the self-heating wrong, so the sweep is drawn
    # from 100 mhz and the dc gain from the .dc slope stands beside it
    shown = frequency >= measure.MIDBAND_HZ[0]
    figure, axes = _figure()
    axes.semilogx(frequency[shown] / 1e9, gain_db[shown], color="tab:blue", linewidth=1.0)
    axes.axhline(figures["gain_db"], color="tab:green", linewidth=0.6, linestyle=":")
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


# gain and group delay

def group_delay(frequency, gain):
    """Group delay in seconds, -d(phase)/d(omega), at each sweep point."""
    frequency = np.asarray(frequency, dtype=float)
    phase = np.unwrap(np.angle(gain))
    return -np.gradient(phase, 2 * np.pi * frequency)


def plot_gain_delay(frequency, gain, dc_gain, png, start=0.1e9, delay_start=0.3e9, delay_stop=20e9):
    figures = _checked(measure.ac_figures(frequency, gain, dc_gain=dc_gain))
    frequency = np.asarray(frequency, dtype=float)
    gain_db = 20.0 * np.log10(np.abs(gain))
    delay = group_delay(frequency, gain)

    # delay spread from 1 GHz to the bandwidth
    band = (frequency >= 1e9) & (frequency <= figures["bw_ghz"] * 1e9)
    if np.count_nonzero(band) < 2:
        raise MeasureError("fewer than two sweep points between 1 GHz and the bandwidth")
    figures.update(_checked({
        "delay_1g_ps": 1e12 * float(np.interp(1e9, frequency, delay)),
        "delay_spread_ps": 1e12 * float(np.max(delay[band]) - np.min(delay[band])),
    }))

    figure = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    upper, lower = figure.subplots(2, 1, sharex=True)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.4, alpha=0.5)
    shown = frequency >= start
    upper.semilogx(frequency[shown] / 1e9, gain_db[shown], color="tab:blue", linewidth=1.0)
    upper.axhline(figures["gain_db"] - 3.0, color="0.4", linewidth=0.5, linestyle="--")
    upper.axvline(figures["bw_ghz"], color="tab:red", linewidth=0.6, linestyle="--")
    upper.set_ylabel("gain (dB)")
    upper.set_ylim(max(np.min(gain_db[shown]), figures["gain_db"] - 40.0) - 2.0, np.max(gain_db) + 2.0)
    upper.set_xlim(start / 1e9, frequency[-1] / 1e9)
    upper.set_title(
        f"gain {figures['gain_db']:.2f} dB, bandwidth {figures['bw_ghz']:.2f} GHz, "
        f"delay {figures['delay_1g_ps']:.1f} ps at 1 GHz",
        fontsize=10,
    )

    # draw the delay from 300 MHz, because the self-heating doublet below about 100 MHz turns the phase
    shown = (frequency >= delay_start) & (frequency <= delay_stop)
    lower.semilogx(frequency[shown] / 1e9, 1e12 * delay[shown], color="tab:blue", linewidth=1.0)
    lower.axvline(figures["bw_ghz"], color="tab:red", linewidth=0.6, linestyle="--")
    lower.set_xlabel("frequency (GHz)")
    lower.set_ylabel("group delay (ps)")
    _save(figure, png)
    return figures


# output noise density

def plot_noise(frequency, density, png):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    measure._check_sweep(frequency)
    if np.any(density < 0):
        raise MeasureError("the noise density is negative at some frequency")
    figures = _checked({
        "vn_uvrms": 1e6 * float(np.sqrt(np.trapezoid(density ** 2, frequency))),
        "density_1g_nv": 1e9 * float(np.interp(1e9, frequency, density)),
    })

    figure, axes = _figure()
    axes.semilogx(frequency / 1e9, 1e9 * density, color="tab:blue", linewidth=1.0)
    axes.set_ylim(0.0, 1.1e9 * np.max(density))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("output noise density (nV/sqrt(Hz))")
    axes.set_title(
        f"{figures['vn_uvrms']:.0f} uVrms from {frequency[0] / 1e6:.0f} MHz to {frequency[-1] / 1e9:.0f} GHz, "
        f"{figures['density_1g_nv']:.2f} nV/sqrt(Hz) at 1 GHz",
        fontsize=10,
    )
    _save(figure, png)
    return figures


# return loss

def plot_rl(frequency, voltage, png, itest=1.0, fmax=7.5e9, reference=100.0, limit=10.0):
    figures = _checked(measure.rl_figures(frequency, voltage, itest=itest, fmax=fmax, reference=reference))
    impedance = np.asarray(voltage) / itest
    loss = -20.0 * np.log10(np.abs((impedance - reference) / (impedance + reference)))

    figure, axes = _figure()
    axes.semilogx(np.asarray(frequency) / 1e9, loss, color="tab:blue", linewidth=1.0)
    axes.axhline(limit, color="tab:red", linewidth=0.6, linestyle="--")
    axes.axvline(fmax / 1e9, color="0.4", linewidth=0.5, linestyle="--")
    axes.set_ylim(0.0, min(float(np.max(loss)), 60.0) + 5.0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(f"differential return loss, {reference:g} ohm (dB)")
    axes.set_title(f"worst {figures['rl_db']:.1f} dB up to {fmax / 1e9:g} GHz", fontsize=10)
    _save(figure, png)
    return figures


# hd3 against the output swing

def plot_hd3_swing(points, png, limit=-40.0, rated=600.0):
    """points: (time, output) of one tone run per swing."""
    results = [_checked(measure.hd3_figures(time, output)) for time, output in points]
    results.sort(key=lambda figures: figures["vout_mvppd"])
    swing = np.array([figures["vout_mvppd"] for figures in results])
    hd3 = np.array([figures["hd3_dbc"] for figures in results])
    if len(swing) < 2 or np.any(np.diff(swing) <= 0):
        raise MeasureError("the swings are fewer than two or not all different")

    figure, axes = _figure()
    axes.plot(swing, hd3, "o-", color="tab:blue", linewidth=1.0, markersize=4)
    axes.axhline(limit, color="tab:red", linewidth=0.6, linestyle="--")
    axes.axvline(rated, color="0.4", linewidth=0.5, linestyle="--")
    axes.set_xlabel("differential output swing (mVppd)")
    axes.set_ylabel("HD3 at 1 GHz (dBc)")
    axes.set_title(f"HD3 of a 1 GHz tone, {len(swing)} swings from {swing[0]:.0f} to {swing[-1]:.0f} mVppd",
                   fontsize=10)
    _save(figure, png)
    return {f"hd3_dbc_{value:.0f}": float(level) for value, level in zip(swing, hd3)}


# command line

def _one(arguments):
    if len(arguments.raw) != 1:
        raise MeasureError(f"{arguments.kind} takes one raw file, {len(arguments.raw)} were given")
    return arguments.raw[0]


def _eye(arguments):
    time, (outp, outn) = rawfile.read(_one(arguments), ["v(outp)", "v(outn)"], axis="time")
    skip = 5e-9 if arguments.skip is None else arguments.skip
    return plot_eye(time, outp - outn, arguments.png, ui=arguments.ui, skip=skip)


def _model_eye(arguments):
    if arguments.skip is not None:
        raise MeasureError("model_eye leaves out the first PRBS7 period as the model bench does, and takes no --skip")
    channel, _, _ = modelbench.load(_one(arguments))
    return plot_model_eye(channel, arguments.png, ui=arguments.ui)


def _ac(arguments):
    return plot_ac(*measure.read_ac(_one(arguments)), arguments.png)


def _gain_delay(arguments):
    return plot_gain_delay(*measure.read_ac(_one(arguments)), arguments.png)


def _step(arguments):
    time, (inp, inn, outp, outn) = rawfile.read(_one(arguments), ["v(inp)", "v(inn)", "v(outp)", "v(outn)"], axis="time")
    return plot_step(time, inp - inn, outp - outn, arguments.png)


def _noise(arguments):
    frequency, (density,) = rawfile.read(_one(arguments), ["onoise_spectrum"], axis="frequency")
    return plot_noise(frequency, density, arguments.png)


def _rl(arguments):
    frequency, (outp, outn) = rawfile.read(_one(arguments), ["v(outp)", "v(outn)"], axis="frequency")
    return plot_rl(frequency, outp - outn, arguments.png)


def _hd3_swing(arguments):
    points = []
    for path in arguments.raw:
        time, (outp, outn) = rawfile.read(path, ["v(outp)", "v(outn)"], axis="time")
        points.append((time, outp - outn))
    return plot_hd3_swing(points, arguments.png)


KINDS = {"eye": _eye, "ac": _ac, "step": _step, "gain_delay": _gain_delay, "noise": _noise, "rl": _rl,
         "hd3_swing": _hd3_swing, "model_eye": _model_eye}


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m alnis.plots", description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=sorted(KINDS), help="plot to draw")
    parser.add_argument("raw", nargs="+", help="ngspice raw file, one per swing for hd3_swing, model.npz for model_eye")
    parser.add_argument("png", help="PNG file to write")
    parser.add_argument("--ui", type=float, default=100e-12, help="eye unit interval, s")
    parser.add_argument("--skip", type=float, help="eye start-up time left out, s (5 ns by default)")
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        if arguments.ui <= 0 or arguments.skip is not None and arguments.skip < 0:
            raise MeasureError("--ui must be positive and --skip not negative")
        figures = KINDS[arguments.kind](arguments)
    except (RawFileError, ModelError, OSError) as error:
        print(f"alnis.plots {arguments.kind}: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"alnis.plots {arguments.kind}: {' '.join(arguments.raw)}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {measure._plain(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
