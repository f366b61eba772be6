import numpy as np
import pytest

from alnis import measure
from rawwriter import write_raw
from signals import bessel_step, crossing, ramp_input, uneven_time

EDGES = [(0.5e-9, 1), (2.5e-9, -1)]
LEVEL = 0.4
DELAY = 20e-12


@pytest.fixture(scope="module")
def time():
    return uneven_time(4.5e-9, 0.2e-12, 1.0e-12)


@pytest.fixture(scope="module")
def bessel():
    return bessel_step(7, 7e9)


@pytest.fixture(scope="module")
def slow_bessel():
    return bessel_step(7, 5e9)


def gaussian(time, centre, width, height):
    return height * np.exp(-0.5 * ((time - centre) / width) ** 2)


def channel(time, responses, edges=EDGES, polarity=1.0):
    """Differential output that follows each input edge with its own unit response."""
    output = np.full_like(time, -edges[0][1] * LEVEL)
    for (edge, direction), response in zip(edges, responses):
        output += direction * 2 * LEVEL * response(time - edge)
    return polarity * output


def overshoot(response):
    return 100.0 * (np.max(response) - 1.0)


def rise_ps(grid, response):
    return 1e12 * (crossing(grid, response, 0.8) - crossing(grid, response, 0.2))


# rc

def test_rc_step(time):
    tau = 50e-12

    def response(t):
        return np.where(t > 0, 1.0 - np.exp(-np.clip(t, 0, None) / tau), 0.0)

    figures = measure.step_figures(time, ramp_input(time, EDGES, transition=1e-15), channel(time, [response] * 2))

    assert figures["rise_ps"] == pytest.approx(1e12 * tau * np.log(4), rel=2e-3)
    assert figures["rise_up_ps"] == pytest.approx(figures["rise_down_ps"], rel=1e-3)
    assert figures["undershoot_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-3)


# bessel

@pytest.mark.parametrize("polarity", [1.0, -1.0], ids=["plain", "inverted"])
@pytest.mark.parametrize("first", [1, -1], ids=["rise_first", "fall_first"])
def test_bessel_step(time, bessel, polarity, first):
    step, grid, response = bessel
    edges = [(0.5e-9, first), (2.5e-9, -first)]

    def delayed(t):
        return step(t - DELAY)

    figures = measure.step_figures(time, ramp_input(time, edges), channel(time, [delayed] * 2, edges, polarity))

    # about 0.49 % for the 7th order
    assert 0.4 < overshoot(response) < 0.6
    assert figures["overshoot_pct"] == pytest.approx(overshoot(response), abs=0.005)
    assert figures["undershoot_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["rise_up_ps"] == pytest.approx(rise_ps(grid, response), rel=2e-3)
    assert figures["rise_down_ps"] == pytest.approx(rise_ps(grid, response), rel=2e-3)


@pytest.mark.parametrize("polarity", [1.0, -1.0], ids=["plain", "inverted"])
@pytest.mark.parametrize("dipped", [0, 1], ids=["dip_on_rise", "dip_on_fall"])
def test_undershoot_on_one_edge(time, bessel, slow_bessel, polarity, dipped):
    # the rising edge is slower, so rise_up_ps and rise_down_ps tell the edges apart
    fast, fast_grid, fast_response = bessel
    slow, slow_grid, slow_response = slow_bessel
    dip = 0.03

    def rising(t):
        return slow(t - DELAY) - gaussian(t, DELAY + 6e-12, 4e-12, dip if dipped == 0 else 0.0)

    def falling(t):
        return fast(t - DELAY) - gaussian(t, DELAY + 6e-12, 4e-12, dip if dipped == 1 else 0.0)

    figures = measure.step_figures(time, ramp_input(time, EDGES), channel(time, [rising, falling], polarity=polarity))

    fine = np.arange(-50e-12, 400e-12, 0.02e-12)
    shaped = rising(fine) if dipped == 0 else falling(fine)
    assert figures["undershoot_pct"] == pytest.approx(100.0 * -np.min(shaped), abs=0.05)
    assert figures["overshoot_pct"] == pytest.approx(overshoot(fast_response), abs=0.005)
    assert figures["rise_up_ps"] == pytest.approx(rise_ps(slow_grid, slow_response), rel=3e-3)
    assert figures["rise_down_ps"] == pytest.approx(rise_ps(fast_grid, fast_response), rel=3e-3)
    assert figures["rise_up_ps"] > 1.3 * figures["rise_down_ps"]


@pytest.mark.parametrize("heights", [(0.03, 0.01), (0.01, 0.03)], ids=["worse_first", "worse_second"])
def test_worst_overshoot(time, bessel, heights):
    step = bessel[0]
    shapes = [lambda t, h=h: step(t - DELAY) + gaussian(t, DELAY + 200e-12, 20e-12, h) for h in heights]

    figures = measure.step_figures(time, ramp_input(time, EDGES), channel(time, shapes))

    fine = np.arange(0.0, 600e-12, 0.02e-12)
    expected = max(100.0 * (np.max(shape(fine)) - 1.0) for shape in shapes)
    assert expected > 2.9
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("depths", [(0.03, 0.01), (0.01, 0.03)], ids=["worse_first", "worse_second"])
def test_worst_undershoot(time, bessel, depths):
    step = bessel[0]
    shapes = [lambda t, d=d: step(t - DELAY) - gaussian(t, DELAY + 6e-12, 4e-12, d) for d in depths]

    figures = measure.step_figures(time, ramp_input(time, EDGES), channel(time, shapes))

    fine = np.arange(-50e-12, 400e-12, 0.02e-12)
    expected = max(-100.0 * np.min(shape(fine)) for shape in shapes)
    assert expected > 2.9
    assert figures["undershoot_pct"] == pytest.approx(expected, abs=0.05)


def test_undershoot_during_input_ramp(bessel):
    # a 25 ps input ramp as on the step bench, with the dip before the input's mid level
    time = uneven_time(4.5e-9, 0.1e-12, 0.5e-12, seed=3)
    step = bessel[0]

    def dipped(t):
        return step(t) - gaussian(t, -4e-12, 3e-12, 0.02)

    figures = measure.step_figures(time, ramp_input(time, EDGES, transition=25e-12), channel(time, [dipped, step]))

    fine = np.arange(-50e-12, 400e-12, 0.02e-12)
    assert figures["undershoot_pct"] == pytest.approx(-100.0 * np.min(dipped(fine)), abs=0.03)


def test_step_through_main(tmp_path, run_measure, bessel):
    step, grid, response = bessel
    time = uneven_time(4.5e-9, 0.5e-12, 2.0e-12, seed=2)
    differential_in = ramp_input(time, EDGES)
    differential_out = channel(time, [lambda t: step(t - DELAY)] * 2)
    path = tmp_path / "step.raw"
    write_raw(path, "time", time, {
        "v(inp)": 1.2 + differential_in / 2, "v(inn)": 1.2 - differential_in / 2,
        "v(outp)": 2.0 + differential_out / 2, "v(outn)": 2.0 - differential_out / 2,
    })

    code, figures, _, err = run_measure("step", "--raw", path)
    assert code == 0, err
    assert figures["overshoot_pct"] == pytest.approx(overshoot(response), abs=0.01)
    assert figures["undershoot_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["rise_ps"] == pytest.approx(rise_ps(grid, response), rel=5e-3)


def test_one_edge_only(time):
    single = [(0.5e-9, 1)]
    with pytest.raises(measure.MeasureError, match="rising and a falling edge"):
        measure.step_figures(time, ramp_input(time, single), ramp_input(time, single))
