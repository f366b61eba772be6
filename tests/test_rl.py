import math

import numpy as np
import pytest

from alnis import measure
from rawwriter import write_raw

FREQUENCY = np.logspace(7, 10, 151)


def return_loss(impedance):
    return -20.0 * np.log10(np.abs((impedance - 100.0) / (impedance + 100.0)))


def worst_in_band(impedance_of):
    fine = np.logspace(7, math.log10(7.5e9), 20001)
    return float(np.min(return_loss(impedance_of(fine))))


def shunt_c(frequency, resistance=100.0, capacitance=100e-15):
    return resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)


def series_c(frequency, resistance=100.0, capacitance=400e-12):
    return resistance + 1 / (2j * np.pi * frequency * capacitance)


def test_resistor_with_shunt_c():
    figures = measure.rl_figures(FREQUENCY, shunt_c(FREQUENCY))

    # |gamma| = x / sqrt(4 + x^2) with x = 2 pi f R C, worst at the 7.5 GHz band edge
    x = 2 * math.pi * 7.5e9 * 100.0 * 100e-15
    analytic = -20 * math.log10(x / math.sqrt(4 + x * x))
    assert figures["rl_db"] == pytest.approx(analytic, abs=0.02)

    # the loss keeps falling above 7.5 GHz, which must not count
    assert return_loss(shunt_c(10e9)) < analytic - 2.0


def test_load_left_in():
    # a matched 100 ohm source in parallel with a 100 ohm load is 50 ohm
    figures = measure.rl_figures(FREQUENCY, np.full(len(FREQUENCY), 50.0 + 0j))
    assert figures["rl_db"] == pytest.approx(20 * math.log10(3), abs=0.005)
    assert figures["rl_db"] == pytest.approx(9.54, abs=0.01)


@pytest.mark.parametrize(
    "series, shunt, worse",
    [(250e-12, 60e-15, "low"), (2e-9, 150e-15, "high")],
    ids=["worse_low", "worse_high"],
)
def test_worst_of_low_and_high(series, shunt, worse):
    # 100 ohm behind a series capacitor, with a capacitor across the port
    def impedance(frequency):
        branch = series_c(frequency, 100.0, series)
        across = 1 / (2j * np.pi * frequency * shunt)
        return branch * across / (branch + across)

    low = return_loss(impedance(FREQUENCY[0]))
    high = return_loss(impedance(7.5e9))
    assert (low < high - 3.0) if worse == "low" else (high < low - 3.0)

    figures = measure.rl_figures(FREQUENCY, impedance(FREQUENCY))
    assert figures["rl_db"] == pytest.approx(worst_in_band(impedance), abs=0.02)
    assert figures["rl_db"] == pytest.approx(min(low, high), abs=0.02)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_rl_through_main(tmp_path, run_measure, binary):
    # 1 A into outp and out of outn, so v(outp) - v(outn) is the impedance
    impedance = shunt_c(FREQUENCY)
    path = tmp_path / "rl.raw"
    write_raw(path, "frequency", FREQUENCY,
              {"v(outp)": 1.0 + impedance / 2, "v(outn)": 1.0 - impedance / 2}, binary=binary)

    code, figures, _, err = run_measure("rl", "--raw", path)
    assert code == 0, err
    assert figures["rl_db"] == pytest.approx(worst_in_band(shunt_c), abs=0.02)


def test_sweep_short_of_band_edge():
    frequency = np.logspace(7, math.log10(5e9), 101)
    with pytest.raises(measure.MeasureError, match="below"):
        measure.rl_figures(frequency, shunt_c(frequency))
