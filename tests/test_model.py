import math

import numpy as np
import pytest

from alnis import model, modelbench
from alnis.model import ModelError, Rational
from alnis.rawfile import RawFileError
from rawwriter import write_raw

GHZ = 2 * math.pi * 1e9
FREQUENCY = np.logspace(8, 11, 121)


def zpk_response(zeros, poles, gain, frequency):
    s = 2j * math.pi * frequency
    return gain * np.prod([s - zero for zero in zeros], axis=0) / np.prod([s - pole for pole in poles], axis=0)


# a ladder-like function: a real pole, two pole pairs, a real zero pair at +-20 GHz and a notch at 25 GHz
POLES = [-5 * GHZ, (-3 + 8j) * GHZ, (-3 - 8j) * GHZ, (-4 + 18j) * GHZ, (-4 - 18j) * GHZ]
ZEROS = [20 * GHZ, -20 * GHZ, (-1 + 25j) * GHZ, (-1 - 25j) * GHZ]


def ladder_like():
    gain = -np.real(np.prod(POLES) / np.prod(ZEROS)) * 50.0
    return zpk_response(ZEROS, POLES, gain, FREQUENCY)


# rational functions

def test_vector_fit_recovers_poles_and_zeros():
    rational, error = model.fit_rational(FREQUENCY, ladder_like(), 1, 2)
    assert error < 1e-6
    assert rational.dc_gain == pytest.approx(50.0, rel=1e-6)
    for expected in POLES:
        assert np.min(np.abs(rational.poles - expected)) < 1e-4 * abs(expected)
    zeros = rational.zeros()
    assert len(zeros) == 4
    for expected in ZEROS:
        assert np.min(np.abs(zeros - expected)) < 1e-4 * abs(expected)


def test_coupling_zeros_names_the_pair_and_the_notch():
    rational, _ = model.fit_rational(FREQUENCY, ladder_like(), 1, 2)
    found = model.coupling_zeros(rational, 100e9)
    assert found["zero_pos_hz"] == pytest.approx(20e9, rel=1e-4)
    assert found["zero_neg_hz"] == pytest.approx(-20e9, rel=1e-4)
    assert found["notch_hz"] == pytest.approx(25e9, rel=1e-4)
    assert found["notch_sigma_hz"] == pytest.approx(-1e9, rel=1e-3)


def test_coupling_zeros_refuse_a_minimum_phase_function():
    response = zpk_response([], POLES, -np.real(np.prod(POLES)), FREQUENCY)
    rational, _ = model.fit_rational(FREQUENCY, response, 1, 2)
    with pytest.raises(ModelError, match="right-half-plane"):
        model.coupling_zeros(rational, 100e9)


def test_fit_refuses_too_few_points_and_a_zero_response():
    with pytest.raises(ModelError, match="too few"):
        model.fit_rational(FREQUENCY[:8], ladder_like()[:8], 1, 2)
    with pytest.raises(ModelError, match="zero"):
        model.fit_rational(FREQUENCY, np.zeros(len(FREQUENCY)), 1, 2)


def test_unstable_pole_is_refused():
    with pytest.raises(ModelError, match="not stable"):
        Rational([1e9], [1e9])


def test_simulate_is_exact_for_a_ramp():
    # a / (s + a) driven by u = t gives t - (1 - exp(-a t)) / a
    rate = 1e11
    single = Rational([-rate], [rate])
    step = 1e-12
    time = np.arange(2000) * step
    expected = time - (1 - np.exp(-rate * time)) / rate
    assert np.max(np.abs(single.simulate(step, time) - expected)) < 1e-9 * time[-1]


def test_simulate_starts_settled_and_keeps_the_sign():
    # an inverting pole pair (dc gain -0.8) held at -1 reads +0.8 until the input moves
    pair = Rational([(-1 + 2j) * GHZ, (-1 - 2j) * GHZ], [1j * GHZ, -1j * GHZ])
    gain = pair.dc_gain
    signal = np.concatenate([np.full(100, -1.0), np.full(4000, 1.0)])
    output = pair.simulate(1e-12, signal)
    assert gain == pytest.approx(-0.8, rel=1e-12)
    assert output[0] == pytest.approx(-gain, rel=1e-12)
    assert output[-1] == pytest.approx(gain, rel=1e-3)
    assert gain == pytest.approx(np.real(pair.response(np.array([0.0]))[0]), rel=1e-12)


def test_step_undershoot_of_a_right_half_plane_zero():
    # (1 - s T) / (1 + s tau) starts at -T / tau, 10% here
    tau, lead = 10e-12, 1e-12
    rational = Rational([-1 / tau], [(1 + lead / tau) / tau], constant=-lead / tau)
    assert model.step_undershoot(rational, span=0.5e-9) == pytest.approx(10.0, rel=1e-3)
    plain = Rational([-1 / tau], [1 / tau])
    assert model.step_undershoot(plain, span=0.5e-9) == 0.0


# compression

def test_cubic_comes_back():
    x = np.linspace(-0.3, 0.3, 121)
    coefficients = model.fit_odd_polynomial(x, 2.0 * x - 0.5 * x ** 3)
    assert coefficients == pytest.approx([2.0, -0.5, 0.0], abs=1e-9)


def test_quintic_comes_back():
    x = np.linspace(-0.3, 0.3, 121)
    coefficients = model.fit_odd_polynomial(x, 1.5 * x - 0.3 * x ** 3 + 0.8 * x ** 5)
    assert coefficients == pytest.approx([1.5, -0.3, 0.8], rel=1e-9)
    assert model.odd_polynomial(coefficients, 0.2) == pytest.approx(1.5 * 0.2 - 0.3 * 0.008 + 0.8 * 0.00032, rel=1e-12)


def test_polynomial_refuses_even_order_and_a_short_sweep():
    with pytest.raises(ModelError, match="odd"):
        model.fit_odd_polynomial([0, 1, 2, 3, 4, 5], [0, 1, 2, 3, 4, 5], order=4)
    with pytest.raises(ModelError, match="too few"):
        model.fit_odd_polynomial([0.1, 0.2], [0.1, 0.2])


def test_hd3_of_a_cubic():
    # third = a3 A^3 / 4 = 0.01, fundamental = a1 A + 3 a3 A^3 / 4 = 0.97
    assert model.hd3_dbc([1.0, -0.04], 1.0) == pytest.approx(20 * math.log10(0.01 / 0.97), abs=1e-9)


# noise

def test_white_spectrum_integrates_to_its_rms():
    frequency = np.logspace(6, 10, 201)
    density = np.full(len(frequency), 10e-9)
    assert model.integrated_rms(frequency, density) == pytest.approx(10e-9 * math.sqrt(10e9 - 1e6), rel=1e-12)
    assert model.integrated_rms(frequency, density, 1e9, 2e9) == pytest.approx(10e-9 * math.sqrt(1e9), rel=1e-12)


def test_noise_band_outside_the_spectrum_is_refused():
    frequency = np.logspace(7, 10, 31)
    with pytest.raises(ModelError, match="not inside"):
        model.integrated_rms(frequency, np.ones(31), 1e6, 1e9)


def test_noise_samples_carry_the_spectrum_rms():
    step = 1e-12
    frequency = np.linspace(1e9, 100e9, 200)
    density = np.full(len(frequency), 20e-9)
    expected = model.integrated_rms(frequency, density)
    samples = model.noise_samples(frequency, density, 2 ** 18, step, seed=3)
    assert np.std(samples) == pytest.approx(expected, rel=0.02)
    again = model.noise_samples(frequency, density, 2 ** 18, step, seed=3)
    other = model.noise_samples(frequency, density, 2 ** 18, step, seed=4)
    assert np.array_equal(samples, again)
    assert not np.allclose(samples, other)


# patterns

@pytest.mark.parametrize("order", [7, 15])
def test_prbs_period_and_balance(order):
    period = 2 ** order - 1
    bits = model.prbs(order, 2 * period)
    assert np.array_equal(bits[:period], bits[period:])
    assert int(np.sum(bits[:period])) == 2 ** (order - 1)
    assert not np.array_equal(bits[: period // 2], bits[1 : period // 2 + 1])


def test_prbs7_first_bits():
    # x^7 + x^6 + 1 from the all-ones state, stepped by hand
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert model.prbs(7, 16).tolist() == expected


def test_nrz_edges_cross_at_the_bit_boundary():
    time, signal = model.nrz([0, 1, 1, 0], 0.4, 100e-12, 25e-12, 0.5e-12)
    assert signal[0] == -0.4
    assert signal[np.searchsorted(time, 100e-12)] == pytest.approx(0.0, abs=1e-12)
    assert signal[np.searchsorted(time, 150e-12)] == 0.4
    assert signal[np.searchsorted(time, 300e-12)] == pytest.approx(0.0, abs=1e-12)
    assert signal[-1] == -0.4


def test_pulse_follows_the_ngspice_source():
    time = np.array([0.0, 0.5e-9, 0.5125e-9, 0.525e-9, 1e-9, 2.5375e-9, 3e-9])
    value = model.pulse(time, -0.2, 0.2, 0.5e-9, 25e-12, 25e-12, 2e-9, 6e-9)
    assert value == pytest.approx([-0.2, -0.2, 0.0, 0.2, 0.2, 0.0, -0.2], abs=1e-12)


# the bench's own inputs

def synthetic_run(folder, compression):
    front = zpk_response([], [-60 * GHZ], 0.0088 * 60 * GHZ, FREQUENCY)
    ladder = ladder_like()
    driver = zpk_response([], [-55 * GHZ], -1.9 * 55 * GHZ, FREQUENCY)
    a7 = ladder / 2
    write_raw(folder / "blocks_ac.raw", "frequency", FREQUENCY, {
        "v(a7p)": a7, "v(a7n)": -a7, "v(outp)": driver * a7, "v(outn)": -driver * a7,
    })
    write_raw(folder / "front_ac.raw", "frequency", FREQUENCY, {
        "i(vcolp)": front, "i(vcoln)": -front,
        "v(fe_inp)": np.full(len(FREQUENCY), 0.25 + 0j), "v(fe_inn)": np.full(len(FREQUENCY), -0.25 + 0j),
    })
    write_raw(folder / "open_ac.raw", "frequency", FREQUENCY, {
        "v(zo_outp)": np.full(len(FREQUENCY), 50 + 0j), "v(zo_outn)": np.full(len(FREQUENCY), -50 + 0j),
    })
    current = np.linspace(-6e-3, 6e-3, 121)
    x = 46.0 * current
    y = -model.odd_polynomial(compression, x)
    write_raw(folder / "driver_dc.raw", "i(itest)", current,
              {"v(a7p)": 1.6 + x / 2, "v(a7n)": 1.6 - x / 2, "v(outp)": 1.7 + y / 2, "v(outn)": 1.7 - y / 2})
    noise_frequency = np.logspace(7, np.log10(40e9), 200)
    write_raw(folder / "noise.raw", "frequency", noise_frequency, {"onoise_spectrum": np.full(200, 5e-9 + 0j)})


def test_blocks_come_back_from_a_synthetic_run(tmp_path):
    synthetic_run(tmp_path, [1.9, -0.6, -1.5])
    channel, fits, errors, _ = modelbench.fit_blocks(tmp_path)
    assert fits["front"].dc_gain == pytest.approx(0.0088, rel=1e-6)
    assert fits["ladder"].dc_gain == pytest.approx(50.0, rel=1e-6)
    assert fits["driver"].dc_gain == pytest.approx(-1.9, rel=1e-6)
    assert fits["zin"].dc_gain == pytest.approx(100.0, rel=1e-6)
    assert fits["zout"].dc_gain == pytest.approx(100.0, rel=1e-6)
    assert channel.compression == pytest.approx([-1.9, 0.6, 1.5], rel=1e-6)
    assert channel.compress(np.array([0.2]))[0] == pytest.approx(0.2 - (0.6 / 1.9) * 0.008 - (1.5 / 1.9) * 0.00032, rel=1e-9)
    assert model.integrated_rms(channel.noise_frequency, channel.noise_density, 10e6, 10e9) == pytest.approx(
        5e-9 * math.sqrt(10e9 - 10e6), rel=1e-9)
    assert max(errors.values()) < 1e-6


def test_saved_model_loads_back(tmp_path):
    synthetic_run(tmp_path, [1.9, -0.6, -1.5])
    channel, fits, _, _ = modelbench.fit_blocks(tmp_path)
    modelbench.save(tmp_path / "model.npz", channel, fits, "tt")
    loaded, loaded_fits, corner = modelbench.load(tmp_path / "model.npz")
    assert corner == "tt"
    assert loaded.small_signal(FREQUENCY) == pytest.approx(channel.small_signal(FREQUENCY), rel=1e-12)


def test_missing_bench_output_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        modelbench.fit_blocks(tmp_path)
    with pytest.raises(ModelError, match="no such file"):
        modelbench.load(tmp_path / "model.npz")


def test_garbled_bench_output_fails(tmp_path):
    synthetic_run(tmp_path, [1.9, -0.6, -1.5])
    data = (tmp_path / "driver_dc.raw").read_bytes()
    (tmp_path / "driver_dc.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(RawFileError, match="truncated"):
        modelbench.fit_blocks(tmp_path)
    (tmp_path / "blocks_ac.raw").write_bytes(b"Title: alnis\nthis is no raw file\n")
    with pytest.raises(RawFileError, match="Binary"):
        modelbench.fit_blocks(tmp_path)


def test_failed_simulation_is_an_error(tmp_path):
    with pytest.raises(ModelError, match="ngspice failed"):
        modelbench.run_ngspice("broken deck\nr1 a\n.end\n", tmp_path, "broken", [])


def test_simulation_without_its_output_is_an_error(tmp_path):
    with pytest.raises(ModelError, match="wrote no quiet.raw"):
        modelbench.run_ngspice("quiet deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n", tmp_path, "quiet",
                               ["quiet.raw"])


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for key in ("DIR", "HEADER", "NETLIST", "CORNER"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert modelbench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_front_end_copy_keeps_its_own_blocks():
    lines = modelbench.channel_lines(modelbench.ROOT / "ip/alnis.sp", "fe_", keep={"xbias", "xinbuf", "xpredrv"})
    names = [line.split()[0] for line in lines]
    assert {"xfe_bias", "xfe_inbuf", "xfe_predrv"} <= set(names)
    assert not any(name.startswith(("xfe_ladder", "xfe_coil", "xfe_outdrv")) for name in names)
    assert "cfe_wa1p" in names and "cfe_wa7p" not in names
    assert all(line.split()[-2] != "vss" for line in lines)


def test_step_deck_needs_its_include_and_pulses(tmp_path):
    bench = tmp_path / "step.sp"
    bench.write_text("step\nvsp sp vcc pulse(-0.2 0.2 0.5n 25p 25p 2n 6n)\n.end\n")
    with pytest.raises(ModelError, match="include"):
        modelbench.step_deck("h", "n", "t", bench)
    deck, pulses = modelbench.step_deck("h", "n", "t", modelbench.ROOT / "benches/step.sp")
    assert pulses["vsp"] == pytest.approx([-0.2, 0.2, 0.5e-9, 25e-12, 25e-12, 2e-9, 6e-9])
    assert pulses["vsn"][:2] == [0.2, -0.2]
    assert ".include h\n.include n\n.include t" in deck


# records

def test_touchstone_figures_of_a_known_network(tmp_path):
    import skrf

    from alnis import records

    frequency = np.logspace(5, np.log10(40e9), 301)
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 1, 0] = 2.0 / (1 + 1j * frequency / 7e9)
    s[:, 1, 1] = 1.0 / 3.0
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=100.0)
    network.write_touchstone(str(tmp_path / "known"), form="ri")
    figures = records.touchstone_figures(tmp_path / "known.s2p")
    assert figures["s21_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-6)
    assert figures["s21_bw_ghz"] == pytest.approx(7.0, rel=5e-3)
    assert figures["s21_atten20_db"] == pytest.approx(10 * math.log10(1 + (20 / 7) ** 2), abs=0.01)
    assert figures["s22_rl_db"] == pytest.approx(20 * math.log10(3.0), abs=1e-6)


def test_touchstone_figures_refuse_a_missing_file(tmp_path):
    from alnis import records

    with pytest.raises(ModelError, match="no such file"):
        records.touchstone_figures(tmp_path / "absent.s2p")


def test_ladder_level_is_read_once(tmp_path):
    log = tmp_path / "blocks.log"
    log.write_text("Circuit: alnis\nladder_level = 1.8432e+00\n")
    assert modelbench.ladder_level(log) == pytest.approx(1.8432)
    log.write_text("Circuit: alnis\nno level here\n")
    with pytest.raises(ModelError, match="ladder_level"):
        modelbench.ladder_level(log)
    log.write_text("ladder_level = 1.8\nladder_level = 1.9\n")
    with pytest.raises(ModelError, match="ladder_level"):
        modelbench.ladder_level(log)


def test_sweeps_on_other_frequencies_fail(tmp_path):
    synthetic_run(tmp_path, [1.9, -0.6, -1.5])
    write_raw(tmp_path / "open_ac.raw", "frequency", FREQUENCY[:-1], {
        "v(zo_outp)": np.full(len(FREQUENCY) - 1, 50 + 0j), "v(zo_outn)": np.full(len(FREQUENCY) - 1, -50 + 0j),
    })
    with pytest.raises(ModelError, match="frequencies"):
        modelbench.fit_blocks(tmp_path)
