import numpy as np
import pytest

from alnis import measure
from rawwriter import write_raw
from signals import uneven_time


def tone(time, vppd, hd3_dbc, phase=0.3, third_phase=1.1):
    amplitude = vppd / 2.0
    third = amplitude * 10 ** (hd3_dbc / 20.0)
    return (
        amplitude * np.sin(2 * np.pi * 1e9 * time + phase)
        + third * np.sin(2 * np.pi * 3e9 * time + third_phase)
        # a second harmonic and an offset that must not leak into either figure
        + 0.01 * np.sin(2 * np.pi * 2e9 * time)
        + 0.02
    )


@pytest.mark.parametrize("hd3_dbc", [-45.0, -60.0])
@pytest.mark.parametrize("vppd", [0.6, 0.25])
def test_tone(hd3_dbc, vppd):
    time = uneven_time(12e-9, 0.3e-12, 2.0e-12)
    figures = measure.hd3_figures(time, tone(time, vppd, hd3_dbc))

    assert figures["hd3_dbc"] == pytest.approx(hd3_dbc, abs=0.05)
    assert figures["vout_mvppd"] == pytest.approx(1000.0 * vppd, rel=1e-3)


def test_only_last_periods_count():
    # a start-up transient in the first 4 ns lies outside the 8 periods that are analysed
    time = uneven_time(12e-9, 0.3e-12, 2.0e-12, seed=4)
    start_up = np.where(time < 4e-9, 0.2 * np.sin(2 * np.pi * 3e9 * time), 0.0)
    figures = measure.hd3_figures(time, tone(time, 0.6, -45.0) + start_up)

    assert figures["hd3_dbc"] == pytest.approx(-45.0, abs=0.05)


def test_tone_through_main(tmp_path, run_measure):
    time = uneven_time(12e-9, 0.5e-12, 2.0e-12, seed=5)
    output = tone(time, 0.6, -45.0)
    path = tmp_path / "hd3.raw"
    write_raw(path, "time", time, {"v(outp)": 2.0 + output / 2, "v(outn)": 2.0 - output / 2})

    code, figures, _, err = run_measure("hd3", "--raw", path)
    assert code == 0, err
    assert figures["hd3_dbc"] == pytest.approx(-45.0, abs=0.05)
    assert figures["vout_mvppd"] == pytest.approx(600.0, rel=1e-3)


def test_run_too_short():
    time = uneven_time(6e-9, 0.5e-12, 2.0e-12)
    with pytest.raises(measure.MeasureError, match="periods"):
        measure.hd3_figures(time, tone(time, 0.6, -45.0), periods=8)
