"""Tests of the phase noise and jitter estimate"""

import math

import numpy as np
import pytest

from measure.raw import read_raw
from model import noise

GRID = np.logspace(3, 8, 51)
PHASES = np.arange(16) / 16


# Free-running ring against closed forms
def test_white_noise_through_a_sine_isf():
    print("white noise through h = A sin(2 pi x)")
    amplitude, white = 3e12, 4e-22
    h = amplitude * np.sin(2 * math.pi * PHASES)
    folded, upconverted = noise.ring_phase_noise(GRID, [h], [np.full(16, white)], np.zeros((1, 1, 16, GRID.size)))
    expected = amplitude ** 2 * white / 2 / (2 * math.pi * GRID) ** 2
    assert np.allclose(folded, expected, rtol=1e-9)
    assert np.all(upconverted == 0)


def test_flicker_upconverted_through_the_isf_mean():
    print("flicker through h = A (0.2 + sin(2 pi x)), so only the mean 0.2 A upconverts")
    amplitude, coefficient = 2e12, 1e-14
    h = amplitude * (0.2 + np.sin(2 * math.pi * PHASES))
    flicker = np.broadcast_to(coefficient / GRID, (1, 1, 16, GRID.size))
    folded, upconverted = noise.ring_phase_noise(GRID, [h], np.zeros((1, 16)), flicker)
    expected = (0.2 * amplitude) ** 2 * coefficient / GRID / (2 * math.pi * GRID) ** 2
    assert np.allclose(upconverted, expected, rtol=1e-9)
    assert np.all(folded == 0)


def test_nodes_add_in_power():
    print("three equal nodes give three times one node")
    h = np.cos(2 * math.pi * PHASES) * 1e12
    one, _ = noise.ring_phase_noise(GRID, [h], [np.full(16, 1e-22)], np.zeros((1, 1, 16, GRID.size)))
    three, _ = noise.ring_phase_noise(GRID, [h] * 3, np.full((3, 16), 1e-22), np.zeros((3, 1, 16, GRID.size)))
    assert np.allclose(three, 3 * one, rtol=1e-12)


def test_noise_follows_the_isf_where_the_current_is():
    print("noise only where h is large counts more than noise only where h is small")
    h = np.where(PHASES < 0.5, 2e12, 1e12)
    early = np.where(PHASES < 0.5, 1e-22, 0.0)
    late = np.where(PHASES < 0.5, 0.0, 1e-22)
    zero = np.zeros((1, 1, 16, GRID.size))
    first, _ = noise.ring_phase_noise(GRID, [h], [early], zero)
    second, _ = noise.ring_phase_noise(GRID, [h], [late], zero)
    assert np.allclose(first, 4 * second, rtol=1e-12)


def test_devices_in_opposite_halves_add_in_power():
    print("two devices on one node, conducting where h = A sin(2 pi x) has opposite signs")
    amplitude, coefficient = 3e12, 1e-14
    h = amplitude * np.sin(2 * math.pi * PHASES)
    density = coefficient / GRID
    early = np.where(PHASES < 0.5, 1.0, 0.0)[:, None] * density
    late = np.where(PHASES < 0.5, 0.0, 1.0)[:, None] * density
    both = noise.ring_phase_noise(GRID, [h], np.zeros((1, 16)), [[early, late]])[1]
    first = noise.ring_phase_noise(GRID, [h], np.zeros((1, 16)), [[early]])[1]
    second = noise.ring_phase_noise(GRID, [h], np.zeros((1, 16)), [[late]])[1]
    expected = 2 * (amplitude * np.mean(np.sin(2 * math.pi * PHASES) * (PHASES < 0.5))) ** 2 * density / (2 * math.pi * GRID) ** 2
    assert np.all(first > 0) and np.allclose(first, second, rtol=1e-9)
    assert np.allclose(both, first + second, rtol=1e-9)
    assert np.allclose(both, expected, rtol=1e-9)

    print("their sum taken as one node density would cancel")
    merged = noise.ring_phase_noise(GRID, [h], np.zeros((1, 16)), [[early + late]])[1]
    assert np.all(merged < 1e-6 * both)


def test_device_flicker_keeps_each_device():
    print("one row for each device, summed over the nodes")
    h = np.full((2, 16), 1e12)
    flicker = np.zeros((2, 3, 16, GRID.size))
    flicker[0, 1] = 1e-20 / GRID
    flicker[1, 1] = 3e-20 / GRID
    rows = noise.device_flicker(GRID, h, flicker)
    assert rows.shape == (3, GRID.size)
    assert np.all(rows[[0, 2]] == 0)
    assert np.allclose(rows[1], 1e24 * 4e-20 / GRID / (2 * math.pi * GRID) ** 2, rtol=1e-9)


# Impulse sensitivity from edges
def test_kick_shifts_recover_steps_through_drift():
    print("edges with a slow drift and three known steps")
    period = 1.1e-9
    count = np.arange(60)
    edges = 5e-9 + count * period + 2e-16 * count ** 2
    kicks = np.array([10.3, 25.6, 40.2]) * period + 5e-9
    steps = np.array([1.5e-12, -0.8e-12, 0.3e-12])
    for kick, step in zip(kicks, steps):
        edges = edges + np.where(edges > kick, step, 0.0)
    shifts, fitted, residual = noise.kick_shifts(edges, kicks, settle=2)
    assert np.allclose(shifts, steps, atol=1e-16)
    assert fitted == pytest.approx(period + 2e-16 * 59, rel=1e-3)
    assert residual < 1e-16


def test_isf_sign_and_scale():
    print("an edge made later by positive charge means a negative h")
    h = noise.isf([1e-12, -2e-12], 5e-15, 1e-9)
    assert h[0] == pytest.approx(-2 * math.pi * 1e-3 / 5e-15)
    assert h[1] == pytest.approx(-2 * h[0])


def test_kick_phases_from_the_last_node_edge():
    print("kicks at a quarter and three quarters of the cycle")
    edges = np.arange(10) * 1e-9
    phases = noise.kick_phases([2.25e-9, 5.75e-9], edges, 1e-9)
    assert np.allclose(phases, [0.25, 0.75])


def test_periodic_interp_wraps():
    print("interpolation across the end of the cycle")
    value = noise.periodic_interp([0.1, 0.5, 0.9], [1.0, 5.0, 3.0], [0.0, 0.95, 0.3])
    assert np.allclose(value, [2.0, 2.5, 3.0])


# Sources at the input and the pump
def test_input_noise_to_phase():
    print("10 nV/rtHz at 1 MHz through 600 MHz/V")
    density = np.full(GRID.size, 1e-16)
    phase = noise.input_phase_noise(GRID, density, 600e6)
    at = np.argmin(abs(GRID - 1e6))
    assert phase[at] == pytest.approx(600e6 ** 2 * 1e-16 / GRID[at] ** 2)


def test_pump_noise_to_phase():
    print("pump noise on for 2 % of the period")
    phase = noise.pump_phase_noise(np.full(3, 1e-24), 0.02, 20e-6)
    assert np.allclose(phase, 1e-24 * 0.02 * (2 * math.pi / 20e-6) ** 2)


# Loop shaping
def test_shaping_inside_and_outside_the_bandwidth():
    print("type-II loop crossing at 2 MHz, read at 20 kHz and 200 MHz")
    freq = np.array([20e3, 200e6])
    gain = (2e6 / freq) ** 2 * np.exp(-1j * math.radians(150))
    oscillator = noise.oscillator_shaping(gain)
    pump = noise.pump_shaping(gain, 18)
    assert oscillator[0] == pytest.approx(1 / abs(gain[0]) ** 2, rel=0.01)
    assert oscillator[1] == pytest.approx(1.0, rel=0.01)
    assert pump[0] == pytest.approx(18 ** 2, rel=0.01)
    assert pump[1] == pytest.approx(18 ** 2 * abs(gain[1]) ** 2, rel=0.01)


# Integration
def test_integral_of_an_inverse_square():
    print("L(f) = K/f^2 integrated from 10 kHz to 25 MHz")
    constant = 1e2
    total = noise.integrate(GRID, constant / GRID ** 2, 10e3, 25e6)
    assert total == pytest.approx(constant * (1 / 10e3 - 1 / 25e6), rel=1e-9)


def test_integral_of_an_inverse_frequency():
    print("L(f) = K/f integrated, the log case")
    total = noise.integrate(GRID, 1e-9 / GRID, 10e3, 25e6)
    assert total == pytest.approx(1e-9 * math.log(2500), rel=1e-9)


def test_jitter_of_a_flat_floor():
    print("-120 dBc/Hz flat from 10 kHz to 25 MHz at 900 MHz")
    seconds = noise.jitter(GRID, np.full(GRID.size, 1e-12), 900e6)
    assert seconds == pytest.approx(math.sqrt(2 * 1e-12 * (25e6 - 10e3)) / (2 * math.pi * 900e6), rel=1e-9)


def test_dbc():
    assert noise.dbc([1e-10]) == pytest.approx([-100.0])


# Bad inputs
@pytest.mark.parametrize("call", [
    lambda: noise.ring_phase_noise(GRID, [[np.nan] * 16], np.zeros((1, 16)), np.zeros((1, 1, 16, GRID.size))),
    lambda: noise.ring_phase_noise(GRID, np.ones((1, 16)), np.zeros((1, 15)), np.zeros((1, 1, 16, GRID.size))),
    lambda: noise.ring_phase_noise(GRID, np.ones((1, 16)), -np.ones((1, 16)), np.zeros((1, 1, 16, GRID.size))),
    lambda: noise.ring_phase_noise(GRID[::-1], np.ones((1, 16)), np.zeros((1, 16)), np.zeros((1, 1, 16, GRID.size))),
    lambda: noise.ring_phase_noise(GRID, np.ones((1, 16)), np.zeros((1, 16)), np.zeros((1, 16, GRID.size))),
    lambda: noise.device_flicker(GRID, np.ones((2, 16)), -np.ones((2, 1, 16, GRID.size))),
    lambda: noise.input_phase_noise(GRID, np.ones(GRID.size), 0),
    lambda: noise.input_phase_noise(GRID, "garbled", 600e6),
    lambda: noise.pump_phase_noise([1e-24], 1.5, 20e-6),
    lambda: noise.oscillator_shaping([1 + 1j, np.nan]),
    lambda: noise.pump_shaping([], 18),
    lambda: noise.integrate(GRID, np.ones(GRID.size), 100, 25e6),
    lambda: noise.integrate(GRID, np.zeros(GRID.size), 10e3, 25e6),
    lambda: noise.jitter(GRID, np.ones(GRID.size - 1), 900e6),
    lambda: noise.kick_shifts(np.arange(10.0), [20.0]),
    lambda: noise.kick_shifts(np.arange(10.0), [3.5, 3.6]),
    lambda: noise.periodic_interp([0.1, 1.2], [1.0, 2.0], 0.5),
    lambda: noise.isf([1e-12], 0, 1e-9),
])
def test_bad_input_fails(call):
    with pytest.raises(ValueError):
        call()


# Raw file reader
RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_x_flicker\tvoltage-density
\t2\tonoise_x_flicker\tvoltage-density
Values:
 0\t1.0e+03
\t2.0e-09
\t0.0e+00
 1\t1.0e+04
\t6.0e-10
\t0.0e+00
"""


def test_raw_reader_keeps_repeated_names(tmp_path):
    print("two columns under one name stay apart")
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    columns = read_raw(path)
    assert [name for name, _ in columns] == ["frequency", "onoise_x_flicker", "onoise_x_flicker"]
    assert np.allclose(columns[0][1], [1e3, 1e4])
    assert np.allclose(columns[1][1], [2e-9, 6e-10])


@pytest.mark.parametrize("text", [RAW.replace("\t0.0e+00\n 1", " 1"), RAW.replace("6.0e-10", "six"), RAW.replace("No. Points: 2", "No. Points: x"), ""])
def test_raw_reader_fails_on_garbled_files(tmp_path, text):
    path = tmp_path / "noise.raw"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_raw(path)


def test_raw_reader_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "none.raw")
