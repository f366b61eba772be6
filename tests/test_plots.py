import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rawwriter import write_raw
from signals import bessel_step, isi_levels, prbs7, ramp_input, shaped_nrz, uneven_time


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", data[16:24])


def write_prbs(path):
    time = uneven_time(25.4e-9, 1.0e-12, 4.0e-12)
    output = shaped_nrz(isi_levels(prbs7(260), 0.3, 0.1), 100e-12, 37e-12)(time)
    write_raw(path, "time", time, {"v(outp)": 2.0 + output / 2, "v(outn)": 2.0 - output / 2})


def write_ac(path):
    frequency = np.logspace(7, np.log10(40e9), 121)
    gain = 0.8 / (1 + 2j * np.pi * frequency * 50e-12)
    ones = np.ones(len(frequency), dtype=complex)
    write_raw(path, "frequency", frequency,
              {"v(inp)": 0.5 * ones, "v(inn)": -0.5 * ones, "v(outp)": 0.5 * gain, "v(outn)": -0.5 * gain})
    write_dc(path, 0.8)


def write_dc(path, gain):
    # the ac bench's .dc sweep beside its raw file
    sweep = np.array([-5e-3, 0.0, 5e-3])
    write_raw(path.with_name(path.stem + "_dc.raw"), "v-sweep", sweep,
              {"v(inp)": sweep / 2, "v(inn)": -sweep / 2, "v(outp)": gain * sweep / 2, "v(outn)": -gain * sweep / 2},
              plotname="DC transfer characteristic")


def write_step(path):
    step = bessel_step(7, 7e9)[0]
    time = uneven_time(4.5e-9, 0.5e-12, 2.0e-12)
    edges = [(0.5e-9, 1), (2.5e-9, -1)]
    differential_in = ramp_input(time, edges)
    differential_out = -0.4 + 0.8 * step(time - 0.52e-9) - 0.8 * step(time - 2.52e-9)
    write_raw(path, "time", time, {
        "v(inp)": 1.2 + differential_in / 2, "v(inn)": 1.2 - differential_in / 2,
        "v(outp)": 2.0 + differential_out / 2, "v(outn)": 2.0 - differential_out / 2,
    })


WRITERS = {"eye": (write_prbs, "prbs"), "ac": (write_ac, "ac"), "step": (write_step, "step")}


def assert_refused(code, out, err, kind, raw, png, damage):
    assert code != 0
    assert out == ""
    assert err.startswith(f"alnis.plots {kind}: ")
    assert str(raw) in err
    assert {"missing": "no such file", "cut": "truncated", "wrong_sweep": "sweep is needed"}[damage] in err
    assert not png.exists()


@pytest.mark.parametrize("kind", sorted(WRITERS))
def test_plot(tmp_path, run_plots, run_measure, kind):
    writer, bench = WRITERS[kind]
    raw = tmp_path / f"{bench}.raw"
    png = tmp_path / "plots" / f"{kind}.png"
    writer(raw)

    code, printed, _, err = run_plots(kind, raw, png)
    assert code == 0, err

    width, height = png_size(png)
    assert (width, height) == (600, 400)
    assert png.stat().st_size < 100_000

    # the same figures as alnis.measure on the same file
    measure_code, figures, _, err = run_measure(bench, "--raw", raw)
    assert measure_code == 0, err
    assert printed == figures


def test_eye_figures_known(tmp_path, run_plots):
    raw, png = tmp_path / "prbs.raw", tmp_path / "eye.png"
    write_prbs(raw)
    code, figures, _, err = run_plots("eye", raw, png)
    assert code == 0, err
    assert figures["eye_mv"] == pytest.approx(540.0, abs=0.5)


@pytest.mark.parametrize("damage", ["missing", "cut", "wrong_sweep"])
@pytest.mark.parametrize("kind", sorted(WRITERS))
def test_bad_raw(tmp_path, run_plots, kind, damage):
    writer, bench = WRITERS[kind]
    raw, png = tmp_path / f"{bench}.raw", tmp_path / f"{kind}.png"
    if damage == "cut":
        writer(raw)
        raw.write_bytes(raw.read_bytes()[:-100])
    elif damage == "wrong_sweep":
        (write_ac if kind != "ac" else write_step)(raw)

    code, _, out, err = run_plots(kind, raw, png)

    assert_refused(code, out, err, kind, raw, png, damage)


def test_no_eye(tmp_path, run_plots):
    time = uneven_time(25.4e-9, 1.0e-12, 4.0e-12)
    raw, png = tmp_path / "prbs.raw", tmp_path / "eye.png"
    write_raw(raw, "time", time, {"v(outp)": 2.0 + 0 * time, "v(outn)": 1.9 + 0 * time})

    code, _, out, err = run_plots("eye", raw, png)
    assert code != 0
    assert out == ""
    assert "no eye" in err
    assert not png.exists()


def test_exit_status_of_module(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "alnis.plots", "eye", str(tmp_path / "prbs.raw"), str(tmp_path / "eye.png")],
        capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no such file" in result.stderr
    assert "Traceback" not in result.stderr


# datasheet curves

def write_noise(path, density=10e-9):
    frequency = np.logspace(7, 10, 151)
    write_raw(path, "frequency", frequency, {"onoise_spectrum": density * np.ones(len(frequency))},
              plotname="Noise Spectral Density Curves")


def write_rl(path):
    frequency = np.logspace(7, 10, 151)
    impedance = 100.0 / (1 + 2j * np.pi * frequency * 100.0 * 100e-15)
    write_raw(path, "frequency", frequency, {"v(outp)": impedance / 2, "v(outn)": -impedance / 2})


def write_tone(path, vppd, hd3_dbc):
    time = uneven_time(12e-9, 0.3e-12, 2.0e-12)
    amplitude = vppd / 2.0
    output = (amplitude * np.sin(2 * np.pi * 1e9 * time + 0.3)
              + amplitude * 10 ** (hd3_dbc / 20.0) * np.sin(2 * np.pi * 3e9 * time + 1.1))
    write_raw(path, "time", time, {"v(outp)": 1.7 + output / 2, "v(outn)": 1.7 - output / 2})


def test_gain_delay_of_rc(tmp_path, run_plots, run_measure):
    frequency = np.logspace(4, np.log10(40e9), 1201)
    tau = 50e-12
    gain = 0.8 / (1 + 2j * np.pi * frequency * tau)
    ones = np.ones(len(frequency), dtype=complex)
    raw, png = tmp_path / "ac.raw", tmp_path / "gain_delay.png"
    write_raw(raw, "frequency", frequency,
              {"v(inp)": 0.5 * ones, "v(inn)": -0.5 * ones, "v(outp)": 0.5 * gain, "v(outn)": -0.5 * gain})
    write_dc(raw, 0.8)

    code, figures, _, err = run_plots("gain_delay", raw, png)
    assert code == 0, err
    assert png_size(png) == (600, 400)
    assert png.stat().st_size < 100_000

    # group delay of one pole, tau / (1 + (omega tau)^2)
    omega = 2 * np.pi * 1e9
    assert figures["delay_1g_ps"] == pytest.approx(1e12 * tau / (1 + (omega * tau) ** 2), abs=0.05)
    bandwidth = 1 / (2 * np.pi * tau)
    spread = tau / (1 + (omega * tau) ** 2) - tau / (1 + (2 * np.pi * bandwidth * tau) ** 2)
    assert figures["delay_spread_ps"] == pytest.approx(1e12 * spread, abs=0.1)

    _, measured, _, _ = run_measure("ac", "--raw", raw)
    assert {name: figures[name] for name in measured} == measured


def test_noise_of_flat_density(tmp_path, run_plots):
    raw, png = tmp_path / "noise.raw", tmp_path / "noise.png"
    write_noise(raw, density=10e-9)

    code, figures, _, err = run_plots("noise", raw, png)
    assert code == 0, err
    assert png_size(png) == (600, 400)
    assert figures["vn_uvrms"] == pytest.approx(1e6 * 10e-9 * np.sqrt(10e9 - 10e6), rel=1e-4)
    assert figures["density_1g_nv"] == pytest.approx(10.0, rel=1e-6)


def test_rl_matches_measure(tmp_path, run_plots, run_measure):
    raw, png = tmp_path / "rl.raw", tmp_path / "rl.png"
    write_rl(raw)

    code, figures, _, err = run_plots("rl", raw, png)
    assert code == 0, err
    assert png_size(png) == (600, 400)

    # 100 ohm in parallel with 100 fF, read at 7.5 GHz
    omega_rc = 2 * np.pi * 7.5e9 * 100.0 * 100e-15
    assert figures["rl_db"] == pytest.approx(-20 * np.log10(omega_rc / np.sqrt(4 + omega_rc ** 2)), abs=0.01)
    _, measured, _, _ = run_measure("rl", "--raw", raw)
    assert figures == measured


@pytest.mark.parametrize("order", [1, -1])
def test_hd3_swing(tmp_path, run_plots, order):
    points = [(0.2, -70.0), (0.6, -47.0), (1.0, -35.0)][::order]
    raws = []
    for index, (vppd, hd3_dbc) in enumerate(points):
        raws.append(tmp_path / f"tone{index}.raw")
        write_tone(raws[-1], vppd, hd3_dbc)
    png = tmp_path / "hd3_swing.png"

    code, figures, _, err = run_plots("hd3_swing", *raws, png)
    assert code == 0, err
    assert png_size(png) == (600, 400)
    assert list(figures) == ["hd3_dbc_200", "hd3_dbc_600", "hd3_dbc_1000"]
    assert [figures[name] for name in figures] == pytest.approx([-70.0, -47.0, -35.0], abs=0.05)


def test_hd3_swing_needs_two_swings(tmp_path, run_plots):
    raw, png = tmp_path / "tone.raw", tmp_path / "hd3_swing.png"
    write_tone(raw, 0.6, -47.0)
    code, _, out, err = run_plots("hd3_swing", raw, png)
    assert code != 0
    assert out == ""
    assert "fewer than two" in err
    assert not png.exists()


def test_one_raw_per_plot(tmp_path, run_plots):
    raw, png = tmp_path / "noise.raw", tmp_path / "noise.png"
    write_noise(raw)
    code, _, out, err = run_plots("noise", raw, raw, png)
    assert code != 0
    assert "takes one raw file" in err
    assert not png.exists()


@pytest.mark.parametrize("damage", ["missing", "cut", "wrong_sweep"])
@pytest.mark.parametrize("kind", ["gain_delay", "noise", "rl", "hd3_swing"])
def test_bad_raw_of_datasheet_curves(tmp_path, run_plots, kind, damage):
    writers = {"gain_delay": write_ac, "noise": write_noise, "rl": write_rl,
               "hd3_swing": lambda path: write_tone(path, 0.6, -47.0)}
    raw, png = tmp_path / f"{kind}.raw", tmp_path / f"{kind}.png"
    if damage == "cut":
        writers[kind](raw)
        raw.write_bytes(raw.read_bytes()[:-100])
    elif damage == "wrong_sweep":
        (write_step if kind != "hd3_swing" else write_ac)(raw)
    arguments = [raw, raw] if kind == "hd3_swing" else [raw]

    code, _, out, err = run_plots(kind, *arguments, png)

    assert_refused(code, out, err, kind, raw, png, damage)


def test_noise_of_ngspice_rc(tmp_path, run_plots):
    # thermal noise of 100 ohm filtered by 1 pF, written by ngspice at its default 27 C
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(Path(__file__).parent / "cases" / "rc_noise.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "rc_noise.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    code, figures, _, err = run_plots("noise", tmp_path / "rc_noise.raw", tmp_path / "noise.png")
    assert code == 0, err

    resistance, capacitance, kelvin = 100.0, 1e-12, 300.15
    white = 4 * 1.380649e-23 * kelvin * resistance
    tau = resistance * capacitance
    density = np.sqrt(white / (1 + (2 * np.pi * 1e9 * tau) ** 2))
    power = white / (2 * np.pi * tau) * (np.arctan(2 * np.pi * 10e9 * tau) - np.arctan(2 * np.pi * 10e6 * tau))
    assert figures["density_1g_nv"] == pytest.approx(1e9 * density, rel=1e-3)
    assert figures["vn_uvrms"] == pytest.approx(1e6 * np.sqrt(power), rel=2e-3)


# the model's eye

def write_model(path, density):
    # 10 mS into 50 ohm and a driver gain of 1.5, every pole near 300 GHz, so 800 mVppd in gives 600 mVppd out
    from alnis import modelbench
    from alnis.model import Channel, Rational

    pole = -2 * np.pi * 300e9
    front, ladder, driver = Rational([pole], [0.01 * pole]), Rational([pole], [50.0 * pole]), Rational([pole], [1.5 * pole])
    flat = Rational([pole], [-100.0 * pole])
    noise_frequency = np.logspace(7, np.log10(40e9), 50)
    channel = Channel(front, ladder, np.array([1.5]), driver, noise_frequency, np.full(50, density))
    fits = {"front": front, "ladder": ladder, "driver": driver, "zin": flat, "zout": flat}
    modelbench.save(path, channel, fits, "tt")
    return channel


def test_model_eye_of_a_flat_channel(tmp_path, run_plots):
    npz, png = tmp_path / "model.npz", tmp_path / "model_eye.png"
    write_model(npz, 0.0)

    code, figures, _, err = run_plots("model_eye", npz, png)
    assert code == 0, err
    assert png_size(png) == (600, 400)
    assert png.stat().st_size < 100_000
    assert figures["swing_mvppd"] == pytest.approx(600.0, abs=0.5)
    assert figures["eye_mv"] == pytest.approx(600.0, abs=0.5)


def test_model_eye_carries_the_benchs_noise(tmp_path, run_plots):
    from alnis import modelbench

    npz, png = tmp_path / "model.npz", tmp_path / "model_eye.png"
    channel = write_model(npz, 20e-9)

    code, figures, _, err = run_plots("model_eye", npz, png)
    assert code == 0, err
    _, _, bench = channel.eye(7, modelbench.EYE_BITS, seed=modelbench.NOISE_SEED)
    _, _, other = channel.eye(7, modelbench.EYE_BITS, seed=modelbench.NOISE_SEED + 1)
    assert figures["eye_mv"] == pytest.approx(bench["eye_mv"], abs=1e-6)
    assert figures["eye_mv"] != pytest.approx(other["eye_mv"], abs=1e-3)
    assert figures["eye_mv"] < 590.0


@pytest.mark.parametrize("damage", ["missing", "cut", "no_key"])
def test_bad_model(tmp_path, run_plots, damage):
    npz, png = tmp_path / "model.npz", tmp_path / "model_eye.png"
    if damage == "cut":
        write_model(npz, 0.0)
        npz.write_bytes(npz.read_bytes()[:-100])
    elif damage == "no_key":
        np.savez(npz, corner=np.array("tt"))

    code, _, out, err = run_plots("model_eye", npz, png)

    assert code != 0
    assert out == ""
    assert err.startswith(f"alnis.plots model_eye: {npz}: ")
    assert {"missing": "no such file", "cut": "unreadable model", "no_key": "unreadable model"}[damage] in err
    assert not png.exists()


def test_model_eye_takes_no_skip(tmp_path, run_plots):
    npz, png = tmp_path / "model.npz", tmp_path / "model_eye.png"
    write_model(npz, 0.0)
    code, _, _, err = run_plots("model_eye", npz, png, "--skip", "1e-9")
    assert code != 0
    assert "--skip" in err
    assert not png.exists()
