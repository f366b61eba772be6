import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from alnis import rawfile

CASES = Path(__file__).parent / "cases"

# rc.sp, 50 ohm into 1 pF per side
TAU = 50e-12


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """rc_ac.raw and its .dc sweep rc_ac_dc.raw (ascii) and rc_step.raw (binary), written by ngspice from cases/rc.sp."""
    folder = tmp_path_factory.mktemp("ngspice")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "rc.sp", folder)
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in ("rc_ac.raw", "rc_ac_dc.raw", "rc_step.raw"):
        assert (folder / name).is_file(), f"ngspice wrote no {name}"
    return folder


def test_ascii_ac(run_measure, written):
    frequency, (inp, inn, outp, outn) = rawfile.read(
        written / "rc_ac.raw", ["v(inp)", "v(inn)", "v(outp)", "v(outn)"], axis="frequency"
    )
    assert len(frequency) == 73
    assert np.allclose(inp - inn, 1.0)
    assert np.allclose((outp - outn) / (inp - inn), 1 / (1 + 2j * np.pi * frequency * TAU), atol=1e-9)

    code, figures, _, err = run_measure("ac", "--raw", written / "rc_ac.raw")
    assert code == 0, err
    corner = math.sqrt(10**0.3 - 1) / (2 * math.pi * TAU)
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["bw_ghz"] == pytest.approx(corner / 1e9, rel=1e-3)
    assert figures["atten20_db"] == pytest.approx(10 * math.log10(1 + (2 * math.pi * 20e9 * TAU) ** 2), abs=0.01)


def test_binary_step(run_measure, written):
    time, (inp, outp) = rawfile.read(written / "rc_step.raw", ["v(inp)", "v(outp)"], axis="time")
    assert time[0] == 0.0 and time[-1] == pytest.approx(4.5e-9)
    assert np.max(inp) == pytest.approx(0.2)

    code, figures, _, err = run_measure("step", "--raw", written / "rc_step.raw")
    assert code == 0, err
    assert figures["rise_ps"] == pytest.approx(1e12 * TAU * math.log(4), rel=5e-3)
    assert figures["rise_up_ps"] == pytest.approx(figures["rise_down_ps"], rel=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["undershoot_pct"] == pytest.approx(0.0, abs=0.01)
