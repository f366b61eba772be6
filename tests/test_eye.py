import numpy as np
import pytest

from alnis import measure
from rawwriter import write_raw
from signals import isi_levels, prbs7, shaped_nrz, uneven_time

UI = 100e-12
SKIP = 5e-9
STOP = 25.4e-9


def expected_swing(bits, levels, delay, stop=STOP):
    number = np.arange(len(bits))
    inside = (delay + (number + 0.25) * UI >= SKIP) & (delay + (number + 0.75) * UI <= stop)
    return 1000.0 * (np.mean(levels[inside & (bits == 1)]) - np.mean(levels[inside & (bits == 0)]))


@pytest.fixture(scope="module")
def time():
    return uneven_time(STOP, 0.5e-12, 2.5e-12)


@pytest.mark.parametrize("polarity", [1.0, -1.0], ids=["plain", "inverted"])
@pytest.mark.parametrize("delay", [37e-12, 81e-12])
@pytest.mark.parametrize("isi", [0.1, 0.25])
def test_set_isi(time, isi, delay, polarity):
    bits = prbs7(260)
    levels = isi_levels(bits, 0.3, isi)
    figures = measure.eye_figures(time, polarity * shaped_nrz(levels, UI, delay)(time))

    # the worst one follows a zero and the worst zero a one
    opening = 1000.0 * 2 * 0.3 * (1 - isi)
    swing = expected_swing(bits, levels, delay)
    assert figures["eye_mv"] == pytest.approx(opening, abs=0.5)
    assert figures["swing_mvppd"] == pytest.approx(swing, abs=0.5)
    assert figures["eye_pct"] == pytest.approx(100.0 * opening / swing, abs=0.1)


def test_eye_through_main(tmp_path, run_measure, time):
    bits = prbs7(260)
    levels = isi_levels(bits, 0.3, 0.1)
    output = shaped_nrz(levels, UI, 37e-12)(time)
    path = tmp_path / "prbs.raw"
    write_raw(path, "time", time, {"v(outp)": 2.0 + output / 2, "v(outn)": 2.0 - output / 2})

    code, figures, _, err = run_measure("prbs", "--raw", path)
    assert code == 0, err
    assert figures["eye_mv"] == pytest.approx(540.0, abs=0.5)
    assert figures["swing_mvppd"] == pytest.approx(expected_swing(bits, levels, 37e-12), abs=0.5)


def test_nrz_through_rc():
    # ideal NRZ through one pole, so every bit is best at its own end, where the time grid has a point
    tau, delay, amplitude = 40e-12, 25e-12, 0.3
    bits = prbs7(260)
    targets = amplitude * (2.0 * bits - 1.0)
    boundaries = delay + UI * np.arange(1, len(bits))
    time = np.union1d(uneven_time(STOP, 0.5e-12, 2.5e-12, seed=6), boundaries[boundaries < STOP])

    ends = np.empty(len(bits))
    level = targets[0]
    for number, target in enumerate(targets):
        level = target + (level - target) * np.exp(-UI / tau)
        ends[number] = level
    starts = np.concatenate(([targets[0]], ends[:-1]))
    number = np.clip(np.floor((time - delay) / UI).astype(int), 0, len(bits) - 1)
    since = time - (delay + number * UI)
    output = np.where(
        time < delay,
        targets[0],
        targets[number] + (starts[number] - targets[number]) * np.exp(-np.clip(since, 0, None) / tau),
    )

    figures = measure.eye_figures(time, output)

    inside = (delay + (np.arange(len(bits)) + 1) * UI >= SKIP) & (delay + (np.arange(len(bits)) + 1) * UI < STOP)
    ones, zeros = inside & (bits == 1), inside & (bits == 0)
    opening = 1000.0 * (np.min(ends[ones]) - np.max(ends[zeros]))
    assert 0.75 * 600 < opening < 0.9 * 600
    assert figures["eye_mv"] == pytest.approx(opening, abs=0.5)
    assert figures["swing_mvppd"] == pytest.approx(1000.0 * (np.mean(ends[ones]) - np.mean(ends[zeros])), abs=1.0)


def test_no_eye(time):
    with pytest.raises(measure.MeasureError, match="never changes sign"):
        measure.eye_figures(time, 0.3 + 0.0 * time)
