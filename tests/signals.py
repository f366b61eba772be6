"""Synthetic waveforms for the measurement tests."""

import numpy as np
from scipy import signal


def uneven_time(stop, smallest, largest, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(2 * stop / (smallest + largest)) + 16)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def bessel_step(order=7, cutoff=7e9):
    """Unit step response of an analog Bessel filter (-3 dB at cutoff) as a function of time."""
    # designed at 1 rad/s and run on a scaled time axis, because the coefficients at 2 pi 7 GHz
    # span some 70 decades and scipy 1.18 returns nan for them
    numerator, denominator = signal.bessel(order, 1.0, analog=True, norm="mag")
    grid = np.arange(0.0, 3e-9, 0.02e-12)
    _, response = signal.step((numerator, denominator), T=grid * 2 * np.pi * cutoff)

    def step(time):
        return np.interp(time, grid, response, left=0.0, right=1.0)

    return step, grid, response


def crossing(time, values, level):
    index = int(np.argmax(values >= level))
    t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def ramp_input(time, edges, amplitude=0.4, transition=10e-12):
    """Differential input starting at -amplitude*first direction, with linear edges centred on edges."""
    first = edges[0][1]
    level = np.full_like(time, -first * amplitude)
    for edge, direction in edges:
        share = np.clip((time - edge) / transition + 0.5, 0.0, 1.0)
        level += direction * 2 * amplitude * share
    return level


def prbs7(count, seed=0x7F):
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


def nrz(levels, ui, transition, offset=0.0):
    """Breakpoints of an NRZ waveform with linear edges of the given 0-100% transition time."""
    time, value = [0.0], [levels[0]]
    for index, level in enumerate(levels):
        start = offset + index * ui
        if index and level != levels[index - 1]:
            time += [start - transition / 2, start + transition / 2]
            value += [levels[index - 1], level]
    time.append(offset + len(levels) * ui)
    value.append(levels[-1])
    return np.array(time), np.array(value)


def isi_levels(bits, amplitude, isi):
    """Bit-centre levels of NRZ with a share isi of the previous bit added to each bit."""
    sign = 2.0 * np.asarray(bits) - 1.0
    previous = np.concatenate(([sign[0]], sign[:-1]))
    return amplitude * (sign + isi * previous)


def shaped_nrz(levels, ui, delay=0.0, flat=0.5):
    """NRZ waveform that holds each level over the middle share flat of its bit, raised-cosine edges between."""
    levels = np.asarray(levels, dtype=float)
    edge = 0.5 * (1.0 - flat)

    def wave(time):
        position = (np.asarray(time, dtype=float) - delay) / ui
        index = np.clip(np.floor(position).astype(int), 0, len(levels) - 1)
        fraction = position - np.floor(position)
        here = levels[index]
        following = levels[np.clip(index + 1, 0, len(levels) - 1)]
        preceding = levels[np.clip(index - 1, 0, len(levels) - 1)]
        value = here.copy()

        late = fraction > 1.0 - edge
        share = (fraction[late] - (1.0 - edge)) / (2.0 * edge)
        value[late] = here[late] + (following[late] - here[late]) * (1.0 - np.cos(np.pi * share)) / 2.0

        early = fraction < edge
        share = (fraction[early] + edge) / (2.0 * edge)
        value[early] = preceding[early] + (here[early] - preceding[early]) * (1.0 - np.cos(np.pi * share)) / 2.0
        return value

    return wave
