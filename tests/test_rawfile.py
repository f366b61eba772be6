import subprocess
import sys

import numpy as np
import pytest

from alnis import rawfile
from rawwriter import write_raw

TIME = np.linspace(0.0, 1e-9, 101)
FREQUENCY = np.logspace(7, 10, 31)

BENCHES = {
    "ac": ("frequency", ["v(inp)", "v(inn)", "v(outp)", "v(outn)"]),
    "step": ("time", ["v(inp)", "v(inn)", "v(outp)", "v(outn)"]),
    "hd3": ("time", ["v(outp)", "v(outn)"]),
    "rl": ("frequency", ["v(outp)", "v(outn)"]),
    "prbs": ("time", ["v(outp)", "v(outn)"]),
}


def write_plot(path, axis_name, names, binary=True):
    if axis_name == "time":
        axis = TIME
        vectors = {name: np.sin(1e10 * TIME + number) for number, name in enumerate(names)}
    else:
        axis = FREQUENCY
        vectors = {name: (number + 1) / (1 + 1j * FREQUENCY / 1e9) for number, name in enumerate(names)}
    write_raw(path, axis_name, axis, vectors, binary=binary)
    return vectors


def marker_position(data):
    for marker in (b"Binary:\n", b"Values:\n"):
        if marker in data:
            return data.index(marker) + len(marker)
    raise AssertionError("no data marker in the written file")


def damage(path, how):
    data = path.read_bytes()
    start = marker_position(data)
    if how == "data":
        path.write_bytes(data[: start + (len(data) - start) // 2])
    elif how == "last_value":
        path.write_bytes(data[: len(data) - 7])
    elif how == "header":
        path.write_bytes(data[: start - 40])
    elif how == "empty":
        path.write_bytes(b"")
    elif how == "missing":
        path.unlink()


MESSAGES = {
    "data": "truncated",
    "last_value": "truncated",
    "header": "header ends before",
    "empty": "empty file",
    "missing": "no such file",
}


# reading

@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
@pytest.mark.parametrize("axis_name", ["time", "frequency"])
def test_round_trip(tmp_path, binary, axis_name):
    path = tmp_path / "plot.raw"
    vectors = write_plot(path, axis_name, ["v(outp)", "v(outn)"], binary)

    axis, (outn, outp) = rawfile.read(path, ["V(OUTN)", "v(outp)"], axis=axis_name)

    assert np.allclose(axis, TIME if axis_name == "time" else FREQUENCY, rtol=1e-14)
    assert np.allclose(outp, vectors["v(outp)"], rtol=1e-14, atol=0)
    assert np.allclose(outn, vectors["v(outn)"], rtol=1e-14, atol=0)
    assert np.iscomplexobj(outp) == (axis_name == "frequency")


@pytest.mark.parametrize("how", sorted(MESSAGES))
@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_damaged_file(tmp_path, binary, how):
    path = tmp_path / "plot.raw"
    write_plot(path, "time", ["v(outp)", "v(outn)"], binary)
    damage(path, how)

    with pytest.raises(rawfile.RawFileError, match=MESSAGES[how]) as caught:
        rawfile.read(path, ["v(outp)", "v(outn)"])
    assert caught.value.path == path


def test_missing_vector(tmp_path):
    path = tmp_path / "plot.raw"
    write_plot(path, "time", ["v(outp)"])
    with pytest.raises(rawfile.RawFileError, match=r"no vector v\(outn\)"):
        rawfile.read(path, ["v(outp)", "v(outn)"])


@pytest.mark.parametrize("axis_name, wanted", [("time", "frequency"), ("frequency", "time")])
def test_wrong_sweep(tmp_path, axis_name, wanted):
    path = tmp_path / "plot.raw"
    write_plot(path, axis_name, ["v(outp)", "v(outn)"])
    with pytest.raises(rawfile.RawFileError, match=f"a {wanted} sweep is needed"):
        rawfile.read(path, ["v(outp)", "v(outn)"], axis=wanted)


def test_more_data_than_header(tmp_path):
    path = tmp_path / "plot.raw"
    write_plot(path, "time", ["v(outp)"])
    path.write_bytes(path.read_bytes() + bytes(16))
    with pytest.raises(rawfile.RawFileError, match="longer than"):
        rawfile.read(path, ["v(outp)"])


# command line

@pytest.mark.parametrize("how", sorted(MESSAGES))
@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_damaged_file_through_main(tmp_path, run_measure, monkeypatch, bench, how):
    axis_name, names = BENCHES[bench]
    path = tmp_path / f"{bench}.raw"
    write_plot(path, axis_name, names, binary=bench != "rl")
    damage(path, how)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    code, _, out, err = run_measure(bench)

    assert code != 0
    assert out == ""
    assert err.startswith(f"alnis.measure {bench}: ")
    assert str(path) in err
    assert MESSAGES[how] in err


@pytest.mark.parametrize("bench, other", [("step", "rl"), ("rl", "prbs")])
def test_wrong_sweep_through_main(tmp_path, run_measure, bench, other):
    axis_name, names = BENCHES[other]
    path = tmp_path / "other.raw"
    write_plot(path, axis_name, names + ["v(inp)", "v(inn)"])

    code, _, out, err = run_measure(bench, "--raw", path)

    assert code != 0
    assert out == ""
    assert "sweep is needed" in err


def test_no_signoff_dir(run_measure, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, _, out, err = run_measure("prbs")
    assert code != 0
    assert out == ""
    assert "SIGNOFF_DIR" in err


def test_exit_status_of_module(tmp_path):
    path = tmp_path / "step.raw"
    write_plot(path, "time", BENCHES["step"][1])
    damage(path, "data")

    result = subprocess.run(
        [sys.executable, "-m", "alnis.measure", "step", "--raw", str(path)],
        capture_output=True, text=True,
    )

    assert result.returncode == 1
    assert result.stdout == ""
    assert "truncated" in result.stderr
    assert "Traceback" not in result.stderr
