"""Tests of the pump charge measurement"""

import numpy as np
import pytest

from measure.charge import mean_current, pair_edges, phase_curve, window_charge

ICP = 20e-6


def sweep(points=21, span=200e-12):
    return np.linspace(-span, span, points)


# window charge
def test_window_charge_of_a_pulse():
    print("window charge: 20 uA for 400 ps inside a 20 ns window")
    t = np.array([0, 5e-9, 5e-9 + 1e-15, 5.4e-9, 5.4e-9 + 1e-15, 20e-9])
    i = np.array([0, 0, ICP, ICP, 0, 0])
    assert window_charge(t, i, 0, 20e-9) == pytest.approx(ICP * 400e-12, rel=1e-3)


def test_window_charge_keeps_the_sign():
    print("window charge: a sinking pulse gives negative charge")
    t = np.linspace(0, 10e-9, 101)
    assert window_charge(t, -ICP * np.ones_like(t), 2e-9, 4e-9) == pytest.approx(-ICP * 2e-9)


def test_window_charge_interpolates_the_ends():
    print("window charge: a ramp integrated between samples")
    t = np.array([0.0, 1.0, 2.0])
    i = np.array([0.0, 1.0, 2.0])
    assert window_charge(t, i, 0.5, 1.5) == pytest.approx(1.0)


def test_window_outside_the_waveform_fails():
    print("window charge: window past the end and before the start")
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="reaches outside the data"):
        window_charge(t, np.zeros(11), 5e-9, 12e-9)
    with pytest.raises(ValueError, match="reaches outside the data"):
        window_charge(t + 1e-9, np.zeros(11), 0.5e-9, 5e-9)
    with pytest.raises(ValueError, match="reaches outside the data"):
        mean_current(t, np.zeros(11), 5e-9, 12e-9)


def test_reversed_window_fails():
    print("window charge: stop before start")
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="must follow"):
        window_charge(t, np.zeros(11), 5e-9, 4e-9)
    with pytest.raises(ValueError, match="must follow"):
        window_charge(t, np.zeros(11), 5e-9, 5e-9)
    assert window_charge(t, np.ones(11), 4e-9, 5e-9) == pytest.approx(1e-9)


def test_garbled_waveform_fails():
    print("window charge: NaN sample and short vectors")
    t = np.linspace(0, 10e-9, 11)
    current = np.zeros(11)
    current[3] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        window_charge(t, current, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        window_charge(t, np.zeros(10), 1e-9, 5e-9)
    with pytest.raises(ValueError):
        window_charge([], [], 0, 1e-9)


def test_mean_current():
    print("mean current: flat 19 uA")
    t = np.linspace(0, 4e-9, 41)
    assert mean_current(t, 19e-6 * np.ones(41), 1e-9, 3e-9) == pytest.approx(19e-6)


# edge pairing
def test_pair_edges_sign():
    print("pair edges: fb 30 ps late is +30 ps, 40 ps early is -40 ps")
    ref = np.array([10e-9, 30e-9])
    fb = np.array([10.03e-9, 29.96e-9])
    assert pair_edges(ref, fb, 20e-9) == pytest.approx([30e-12, -40e-12])


def test_pair_edges_missing_fb_fails():
    print("pair edges: an fb edge missing for one reference cycle")
    with pytest.raises(ValueError, match="no fb edge"):
        pair_edges([10e-9, 30e-9, 50e-9], [10e-9, 50e-9], 20e-9)


# charge against phase
def test_ideal_curve():
    print("phase curve: ideal pump, slope equal to Icp")
    phase = sweep()
    figures = phase_curve(phase, ICP * phase, ICP)
    assert figures["slope_ratio"] == pytest.approx(1.0)
    assert figures["least_gain"] == pytest.approx(1.0)
    assert figures["monotonic"]
    assert figures["offset"] == pytest.approx(0.0, abs=1e-21)


def test_double_slope_is_seen():
    print("phase curve: slope twice Icp")
    phase = sweep()
    assert phase_curve(phase, 2 * ICP * phase, ICP)["slope_ratio"] == pytest.approx(2.0)


def test_swapped_sign_is_not_monotonic():
    print("phase curve: up and down swapped")
    phase = sweep()
    figures = phase_curve(phase, -ICP * phase, ICP)
    assert figures["slope_ratio"] == pytest.approx(-1.0)
    assert not figures["monotonic"]
    assert figures["greatest_gain"] == pytest.approx(-1.0)


def test_dead_zone_is_seen():
    print("phase curve: no charge within 30 ps of zero")
    phase = sweep(41)
    charge = ICP * np.sign(phase) * np.maximum(np.abs(phase) - 30e-12, 0)
    figures = phase_curve(phase, charge, ICP)
    assert figures["least_gain"] == pytest.approx(0.0, abs=1e-9)
    assert not figures["monotonic"]
    assert figures["slope_ratio"] < 0.5


def test_offset_is_the_charge_at_zero():
    print("phase curve: 1.2 fC at zero phase")
    phase = sweep()
    figures = phase_curve(phase, ICP * phase + 1.2e-15, ICP)
    assert figures["offset"] == pytest.approx(1.2e-15)
    assert figures["slope_ratio"] == pytest.approx(1.0)


def test_order_of_points_does_not_matter():
    print("phase curve: points given in both orders")
    phase = sweep()
    charge = ICP * phase + 3e-6 * phase**2 / 200e-12
    forward = phase_curve(phase, charge, ICP)
    backward = phase_curve(phase[::-1], charge[::-1], ICP)
    assert forward == backward
    assert forward["least_gain"] < forward["greatest_gain"]


def test_one_sided_sweep_fails():
    print("phase curve: no point below zero")
    phase = np.linspace(0, 200e-12, 11)
    with pytest.raises(ValueError, match="both sides"):
        phase_curve(phase, ICP * phase, ICP)


def test_repeated_phase_fails():
    print("phase curve: one phase given twice")
    phase = np.array([-20e-12, 0, 0, 20e-12])
    with pytest.raises(ValueError, match="repeated"):
        phase_curve(phase, ICP * phase, ICP)


def test_bad_icp_fails():
    print("phase curve: zero and missing Icp")
    phase = sweep()
    with pytest.raises(ValueError):
        phase_curve(phase, ICP * phase, 0)
    with pytest.raises(ValueError):
        phase_curve(phase, ICP * phase, None)
