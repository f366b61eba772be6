import struct
import subprocess
import sys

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

    assert code != 0
    assert out == ""
    assert err.startswith(f"alnis.plots {kind}: ")
    assert str(raw) in err
    assert {"missing": "no such file", "cut": "truncated", "wrong_sweep": "sweep is needed"}[damage] in err
    assert not png.exists()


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
