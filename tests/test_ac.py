import math

import numpy as np
import pytest

from alnis import measure
from rawwriter import write_raw

# 50 ohm into 1 pF
TAU = 50.0 * 1e-12


def rc_gain(frequency, gain=1.0):
    return gain / (1.0 + 2j * np.pi * frequency * TAU)


def expected_rc(frequency, gain=1.0):
    # the reference is the first sweep point, so the -3 dB point is taken 3 dB below it
    first = (2 * math.pi * frequency[0] * TAU) ** 2
    corner = math.sqrt((1 + first) * 10**0.3 - 1) / (2 * math.pi * TAU)
    at_20 = (2 * math.pi * 20e9 * TAU) ** 2
    return {
        "gain_db": 20 * math.log10(gain) - 10 * math.log10(1 + first),
        "bw_ghz": corner / 1e9,
        "atten20_db": 10 * math.log10(1 + at_20) - 10 * math.log10(1 + first),
    }


def test_rc_figures():
    frequency = np.logspace(7, math.log10(40e9), 401)
    figures = measure.ac_figures(frequency, rc_gain(frequency))
    expected = expected_rc(frequency)

    assert figures["gain_db"] == pytest.approx(expected["gain_db"], abs=1e-4)
    assert figures["bw_ghz"] == pytest.approx(expected["bw_ghz"], rel=1e-3)
    assert figures["bw_ghz"] == pytest.approx(1 / (2 * math.pi * TAU) / 1e9, rel=5e-3)
    assert figures["atten20_db"] == pytest.approx(expected["atten20_db"], abs=0.01)
    assert figures["doublet_db"] == pytest.approx(0.0, abs=1e-9)


def test_doublet_is_the_rise_above_dc():
    # a lead of 1 dB between 1 and 1.122 MHz ahead of the rc roll-off
    frequency = np.logspace(4, math.log10(40e9), 601)
    zero, pole = 1e6, 1e6 * 10 ** (1 / 20)
    lead = (1 + 1j * frequency / zero) / (1 + 1j * frequency / pole)
    figures = measure.ac_figures(frequency, lead * rc_gain(frequency))
    assert figures["doublet_db"] == pytest.approx(1.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-3)

    # a dip below the dc gain is no doublet
    lag = 1 / lead
    assert measure.ac_figures(frequency, lag * rc_gain(frequency))["doublet_db"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_rc_through_main(tmp_path, run_measure, binary):
    frequency = np.logspace(7, math.log10(40e9), 201)
    gain = 0.8
    output = rc_gain(frequency, gain)
    path = tmp_path / "ac.raw"
    write_raw(
        path,
        "frequency",
        frequency,
        {
            "v(inp)": np.full(len(frequency), 0.5 + 0j),
            "v(inn)": np.full(len(frequency), -0.5 + 0j),
            "v(outp)": 0.5 * output,
            "v(outn)": -0.5 * output,
        },
        binary=binary,
    )

    code, figures, _, err = run_measure("ac", "--raw", path)
    assert code == 0, err
    expected = expected_rc(frequency, gain)
    assert set(figures) == {"gain_db", "bw_ghz", "atten20_db", "doublet_db"}
    assert figures["gain_db"] == pytest.approx(expected["gain_db"], abs=1e-4)
    assert figures["bw_ghz"] == pytest.approx(expected["bw_ghz"], rel=1e-3)
    assert figures["atten20_db"] == pytest.approx(expected["atten20_db"], abs=0.01)
    assert figures["doublet_db"] == pytest.approx(0.0, abs=1e-9)


def test_bench_folder(tmp_path, run_measure, monkeypatch):
    frequency = np.logspace(7, math.log10(40e9), 101)
    output = rc_gain(frequency)
    ones = np.ones(len(frequency), dtype=complex)
    write_raw(tmp_path / "ac.raw", "frequency", frequency,
              {"v(inp)": ones, "v(inn)": 0 * ones, "v(outp)": output, "v(outn)": 0 * ones})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    code, figures, _, err = run_measure("ac")
    assert code == 0, err
    assert figures["bw_ghz"] == pytest.approx(expected_rc(frequency)["bw_ghz"], rel=1e-3)


def test_sweep_short_of_20ghz():
    frequency = np.logspace(7, 10, 61)
    with pytest.raises(measure.MeasureError, match="20 GHz"):
        measure.ac_figures(frequency, rc_gain(frequency))
