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
    band = frequency[(frequency >= 100e6) & (frequency <= 300e6)]
    midband = np.mean(-10 * np.log10(1 + (2 * np.pi * band * TAU) ** 2))
    return {
        "doublet_db": -10 * math.log10(1 + first) - midband,
        "gain_db": 20 * math.log10(gain) - 10 * math.log10(1 + first),
        "bw_ghz": corner / 1e9,
        "atten20_db": 10 * math.log10(1 + at_20) - 10 * math.log10(1 + first),
    }


def write_dc(path, gain, binary):
    # a .dc sweep of vsp from -5 to 5 mV, with the n side mirrored
    sweep = np.array([-5e-3, 0.0, 5e-3])
    write_raw(path, "v-sweep", sweep,
              {"v(inp)": sweep / 2, "v(inn)": -sweep / 2, "v(outp)": gain * sweep / 2, "v(outn)": -gain * sweep / 2},
              binary=binary, plotname="DC transfer characteristic")


def test_rc_figures():
    frequency = np.logspace(7, math.log10(40e9), 401)
    figures = measure.ac_figures(frequency, rc_gain(frequency))
    expected = expected_rc(frequency)

    assert figures["gain_db"] == pytest.approx(expected["gain_db"], abs=1e-4)
    assert figures["bw_ghz"] == pytest.approx(expected["bw_ghz"], rel=1e-3)
    assert figures["bw_ghz"] == pytest.approx(1 / (2 * math.pi * TAU) / 1e9, rel=5e-3)
    assert figures["atten20_db"] == pytest.approx(expected["atten20_db"], abs=0.01)
    assert figures["doublet_db"] == pytest.approx(expected["doublet_db"], abs=1e-6)
    assert figures["doublet_db"] > 0.01


def test_reference_from_the_dc_slope():
    # the sweep reads 1 dB low below 1 MHz, as ngspice's ac analysis does with self-heating; the
    # true dc gain is 1, so the mid-band and the bandwidth follow the rc alone
    frequency = np.logspace(4, math.log10(40e9), 601)
    zero, pole = 1e6, 1e6 * 10 ** (1 / 20)
    lag = (1 + 1j * frequency / zero) / (1 + 1j * frequency / pole) * 10 ** (-1 / 20)
    figures = measure.ac_figures(frequency, lag * rc_gain(frequency), dc_gain=1.0)
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-12)
    rc_midband = -expected_rc(frequency)["doublet_db"] - 10 * math.log10(1 + (2 * math.pi * 1e4 * TAU) ** 2)
    assert figures["midband_db"] == pytest.approx(rc_midband, abs=2e-3)
    assert figures["doublet_db"] == pytest.approx(-rc_midband, abs=2e-3)
    assert figures["bw_ghz"] == pytest.approx(1 / (2 * math.pi * TAU) / 1e9, rel=5e-3)

    # a dc gain 1 dB above the mid-band is a doublet of +1 dB, and the -3 dB point moves down
    high = measure.ac_figures(frequency, rc_gain(frequency), dc_gain=10 ** (1 / 20))
    assert high["doublet_db"] == pytest.approx(1.0 - rc_midband, abs=2e-3)
    corner = math.sqrt(10 ** 0.2 - 1) / (2 * math.pi * TAU) / 1e9
    assert high["bw_ghz"] == pytest.approx(corner, rel=2e-3)

    # and 1 dB below it, a doublet of -1 dB with the -3 dB point moved up
    low = measure.ac_figures(frequency, rc_gain(frequency), dc_gain=10 ** (-1 / 20))
    assert low["doublet_db"] == pytest.approx(-1.0 - rc_midband, abs=2e-3)
    assert low["bw_ghz"] > high["bw_ghz"] * 1.5


def test_dc_slope():
    assert measure.dc_slope([-0.01, 0.0, 0.01], [0.03, 0.01, -0.01]) == pytest.approx(-2.0)
    assert measure.dc_slope([0.01, -0.01], [-0.01, 0.03]) == pytest.approx(-2.0)
    with pytest.raises(measure.MeasureError, match="does not move"):
        measure.dc_slope([0.01, 0.01], [0.0, 1.0])
    with pytest.raises(measure.MeasureError, match="zero or not finite"):
        measure.ac_figures(np.logspace(7, 11, 41), rc_gain(np.logspace(7, 11, 41)), dc_gain=0.0)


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
    write_dc(tmp_path / "ac_dc.raw", gain, binary)

    code, figures, _, err = run_measure("ac", "--raw", path)
    assert code == 0, err
    expected = expected_rc(frequency, gain)
    assert set(figures) == {"gain_db", "midband_db", "bw_ghz", "atten20_db", "doublet_db"}
    assert figures["gain_db"] == pytest.approx(expected["gain_db"], abs=1e-4)
    assert figures["bw_ghz"] == pytest.approx(expected["bw_ghz"], rel=1e-3)
    assert figures["atten20_db"] == pytest.approx(expected["atten20_db"], abs=0.01)
    assert figures["doublet_db"] == pytest.approx(expected["doublet_db"], abs=2e-4)


def test_missing_or_cut_dc_sweep(tmp_path, run_measure):
    frequency = np.logspace(7, math.log10(40e9), 101)
    output = rc_gain(frequency)
    ones = np.ones(len(frequency), dtype=complex)
    write_raw(tmp_path / "ac.raw", "frequency", frequency,
              {"v(inp)": ones, "v(inn)": 0 * ones, "v(outp)": output, "v(outn)": 0 * ones})
    code, _, _, err = run_measure("ac", "--raw", tmp_path / "ac.raw")
    assert code == 1 and "ac_dc.raw" in err and "no such file" in err

    write_dc(tmp_path / "ac_dc.raw", 1.0, True)
    data = (tmp_path / "ac_dc.raw").read_bytes()
    (tmp_path / "ac_dc.raw").write_bytes(data[:-10])
    code, _, _, err = run_measure("ac", "--raw", tmp_path / "ac.raw")
    assert code == 1 and "truncated" in err


def test_bench_folder(tmp_path, run_measure, monkeypatch):
    frequency = np.logspace(7, math.log10(40e9), 101)
    output = rc_gain(frequency)
    ones = np.ones(len(frequency), dtype=complex)
    write_raw(tmp_path / "ac.raw", "frequency", frequency,
              {"v(inp)": ones, "v(inn)": 0 * ones, "v(outp)": output, "v(outn)": 0 * ones})
    write_dc(tmp_path / "ac_dc.raw", 1.0, True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    code, figures, _, err = run_measure("ac")
    assert code == 0, err
    assert figures["bw_ghz"] == pytest.approx(expected_rc(frequency)["bw_ghz"], rel=1e-3)


def test_sweep_short_of_20ghz():
    frequency = np.logspace(7, 10, 61)
    with pytest.raises(measure.MeasureError, match="20 GHz"):
        measure.ac_figures(frequency, rc_gain(frequency))
