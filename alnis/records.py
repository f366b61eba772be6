"""Long records on the channel model, outside CI."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.signal import welch

from alnis import measure, modelbench
from alnis.measure import MeasureError
from alnis.model import ModelError

STEP = 1e-12
UI = 100e-12


def eyes(channel, folder, seed=modelbench.NOISE_SEED):
    figures = {}
    for order, repeats in ((7, 5), (15, 2)):
        period = 2 ** order - 1
        _, output, eye = channel.eye(order, period * repeats, step=STEP, skip_bits=period, seed=seed)
        figures[f"prbs{order}_eye_mv"] = eye["eye_mv"]
        figures[f"prbs{order}_eye_pct"] = eye["eye_pct"]
        figures[f"prbs{order}_swing_mvppd"] = eye["swing_mvppd"]
        if order == 15:
            spectrum_output = output

    # spectrum of the second PRBS15 period, 61 MHz bins
    start = int(round((2 ** 15 - 1) * UI / STEP))
    frequency, density = welch(spectrum_output[start:], fs=1 / STEP, nperseg=16384, detrend=False)
    density_db = 10 * np.log10(np.maximum(density, 1e-300) * 1e3)
    np.savetxt(Path(folder) / "prbs15_spectrum.csv", np.column_stack([frequency, density_db]), delimiter=",",
               header="frequency_hz,psd_dbm_per_hz into 1 ohm", comments="")

    def level(at):
        return float(np.interp(at, frequency, density_db))

    reference = level(1e9)
    figures["psd_1ghz_dbm_hz"] = reference
    figures["psd_5ghz_db"] = level(5e9) - reference
    figures["psd_7p5ghz_db"] = level(7.5e9) - reference
    figures["psd_20ghz_db"] = level(20e9) - reference
    band = (frequency > 25e9) & (frequency < 40e9)
    figures["psd_floor_25_40ghz_dbm_hz"] = float(10 * np.log10(np.mean(density[band]) * 1e3))

    # 1 GHz tone at 600 mVppd out
    gain = abs(channel.small_signal(np.array([1e9]))[0])
    amplitude = 0.3 / gain
    tone_time = np.arange(int(round(16e-9 / STEP))) * STEP
    source = amplitude * np.sin(2 * math.pi * 1e9 * tone_time)
    tone = measure.hd3_figures(tone_time, channel.output(STEP, source))
    figures["tone_hd3_dbc"] = tone["hd3_dbc"]
    figures["tone_vout_mvppd"] = tone["vout_mvppd"]
    return figures


def parts(fits):
    """Gain, poles and zeros of each fitted part, poles and zeros as s / 2 pi in GHz."""
    lines = []
    for name, rational in fits.items():
        hertz = 1 / (2 * math.pi * 1e9)
        poles = sorted(rational.poles, key=abs)
        zeros = sorted(rational.zeros(), key=abs)
        lines.append(f"{name}: dc {rational.dc_gain:.6g}, constant {rational.constant:.4g}")
        lines.append("  poles " + ", ".join(f"{p.real * hertz:.4g}{p.imag * hertz:+.4g}j" for p in poles))
        lines.append("  zeros " + ", ".join(f"{z.real * hertz:.4g}{z.imag * hertz:+.4g}j" for z in zeros))
    return lines


def touchstone_figures(path):
    import skrf

    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ModelError(f"{path}: unreadable Touchstone file ({type(error).__name__}: {error})") from error
    frequency = network.f
    s21 = network.s[:, 1, 0]
    ac = measure.ac_figures(frequency, s21)
    return {"s21_db": ac["gain_db"], "s21_bw_ghz": ac["bw_ghz"], "s21_atten20_db": ac["atten20_db"],
            "s22_rl_db": measure.rl_figures(frequency, 100.0 * (1 + network.s[:, 1, 1]) / (1 - network.s[:, 1, 1]))["rl_db"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alnis.records", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    eye_command = commands.add_parser("eyes", help="PRBS7 and PRBS15 eyes with noise, the PRBS15 spectrum, a tone")
    eye_command.add_argument("model", help="model.npz of a model bench run")
    eye_command.add_argument("out", help="folder for the spectrum")
    part_command = commands.add_parser("parts", help="gain, poles and zeros of each fitted part")
    part_command.add_argument("model", help="model.npz of a model bench run")
    touchstone_command = commands.add_parser("touchstone", help="S21 and S22 figures of Touchstone files")
    touchstone_command.add_argument("files", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "eyes":
            channel, _, corner = modelbench.load(arguments.model)
            Path(arguments.out).mkdir(parents=True, exist_ok=True)
            print(f"# model fitted at {corner}, {arguments.model}")
            results = eyes(channel, arguments.out)
            for name, value in results.items():
                print(f"{name} = {value:.6g}")
        elif arguments.command == "parts":
            _, fits, corner = modelbench.load(arguments.model)
            print(f"# model fitted at {corner}, {arguments.model}")
            print("\n".join(parts(fits)))
        else:
            for path in arguments.files:
                print(f"# {path}")
                for name, value in touchstone_figures(path).items():
                    print(f"{name} = {value:.6g}")
    except (ModelError, MeasureError) as error:
        print(f"alnis.records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
