"""Measurement library tests"""

import math

import numpy as np
import pytest

import measure

REF_PERIOD = 20e-9


def clock(period, count, start=0.0):
    return start + period * np.arange(count)


def grid(ref_edges, n):
    """Ideal output edges of n per reference period, up to the last ref edge."""
    points = [ref + index * (after - ref) / n for ref, after in zip(ref_edges[:-1], ref_edges[1:]) for index in range(n)]
    return np.array(points)


def modulated_edges(n, beta, count, offset=0.0, skew=0.3):
    """Output edges of phase 2 pi f_out t + beta sin(2 pi f_ref t + skew), one per cycle."""
    reference = 1 / REF_PERIOD
    output = n * reference
    cycles = np.arange(count)
    times = cycles / output
    for _ in range(20):
        times = (cycles - beta / (2 * np.pi) * np.sin(2 * np.pi * reference * times + skew)) / output
    return times + offset


# read_table

NGSPICE_TEXT = (
    " time            v(a)            v(b)            i(vx)          \n"
    " 0.00000000e+00  0.00000000e+00  1.00000000e+00 -2.50000000e-05 \n"
    " 1.00000000e-12  2.00000000e-03  9.00000000e-01 -2.40000000e-05 \n"
    " 2.00000000e-12  4.00000000e-03  8.00000000e-01  3.00000000e-05 \n"
)


def test_read_table_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(NGSPICE_TEXT)
    table = measure.read_table(path)
    assert set(table) == {"time", "v(a)", "v(b)", "i(vx)", "scale"}
    np.testing.assert_array_equal(table["time"], [0, 1e-12, 2e-12])
    np.testing.assert_array_equal(table["scale"], table["time"])
    np.testing.assert_array_equal(table["v(b)"], [1.0, 0.9, 0.8])
    np.testing.assert_array_equal(table["i(vx)"], [-2.5e-5, -2.4e-5, 3e-5])


def test_read_table_sweep_scale(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep         v(b)           \n 0.0 0.0\n 0.5 0.45\n\n")
    table = measure.read_table(str(path))
    np.testing.assert_array_equal(table["scale"], [0.0, 0.5])
    np.testing.assert_array_equal(table["v-sweep"], [0.0, 0.5])
    np.testing.assert_array_equal(table["v(b)"], [0.0, 0.45])


def test_read_table_missing_file(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(FileNotFoundError, match="absent.txt"):
        measure.read_table(path)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n  \n", "empty"),
        (" time v(a)\n", "no data rows"),
        (" time v(a)\n 0 1\n 1e-12\n", "line 3: 1 values for 2 vectors"),
        (" time v(a)\n 0 1\n 1e-12 1 2\n", "line 3: 3 values"),
        (" time v(a)\n 0 1\n 1e-12 abc\n", "non-numeric value 'abc'"),
        (" time v(a)\n 0 nan\n", "non-finite"),
        (" time v(a) v(a)\n 0 1 1\n", "repeated vector name"),
    ],
)
def test_read_table_garbled(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        measure.read_table(path)


# crossings

def test_crossings_linear_exact():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 2.0, 0.0, 2.0]
    np.testing.assert_allclose(measure.crossings(t, v, 0.5), [0.25, 2.25])
    np.testing.assert_allclose(measure.crossings(t, v, 0.5, edge="fall"), [1.75])
    np.testing.assert_allclose(measure.crossings(t, v, 0.5, edge="both"), [0.25, 1.75, 2.25])


def test_crossings_sine_edges():
    t = np.arange(0, 3e-9, 1e-12)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * t)
    rise = measure.crossings(t, v, 0.85)
    fall = measure.crossings(t, v, 0.85, edge="fall")
    np.testing.assert_allclose(rise, (np.arange(3) + 1 / 12) * 1e-9, atol=0.1e-12)
    np.testing.assert_allclose(fall, (np.arange(3) + 5 / 12) * 1e-9, atol=0.1e-12)


def test_crossings_none():
    assert measure.crossings([0, 1, 2], [0, 0.1, 0.2], 0.5).size == 0


@pytest.mark.parametrize(
    "t, v, edge, message",
    [
        ([0, 1, 2], [0, 1], "rise", "unequal lengths"),
        ([0], [0], "rise", "at least 2"),
        ([0, 2, 1], [0, 1, 0], "rise", "not monotonic"),
        ([0, 1, 2], [0, np.nan, 1], "rise", "non-finite"),
        ([0, 1, 2], [0, 1, 0], "up", "edge"),
        ([[0, 1], [2, 3]], [[0, 1], [0, 1]], "rise", "1-D"),
    ],
)
def test_crossings_garbled(t, v, edge, message):
    with pytest.raises(ValueError, match=message):
        measure.crossings(t, v, 0.5, edge=edge)


# window_frequency

def test_window_frequency_counts_inside_only():
    edges = np.concatenate((clock(2e-9, 5), clock(1.25e-9, 20, start=10e-9), clock(3e-9, 4, start=36e-9)))
    assert measure.window_frequency(edges, 10e-9, 33e-9) == pytest.approx(800e6, rel=1e-9)


def test_window_frequency_garbled():
    with pytest.raises(ValueError, match="at least 3 edges, found 2"):
        measure.window_frequency(clock(1e-9, 10), 0.5e-9, 2.5e-9)
    with pytest.raises(ValueError, match="non-finite"):
        measure.window_frequency([0, np.nan, 2e-9, 3e-9], 0, 3e-9)
    with pytest.raises(ValueError, match="must increase"):
        measure.window_frequency([0, 2e-9, 1e-9, 3e-9], 0, 3e-9)
    with pytest.raises(ValueError, match="stop"):
        measure.window_frequency(clock(1e-9, 10), 5e-9, 1e-9)
    with pytest.raises(ValueError, match="at least 1"):
        measure.window_frequency([], 0, 1e-9)


# band_figures

def bands(*ranges, points=5):
    return np.array([np.linspace(low, high, points) for low, high in ranges])


def test_band_figures_worst_last():
    figures = measure.band_figures(bands((600, 700), (670, 770), (720, 820), (800, 900)))
    assert figures["low_mhz"] == 600
    assert figures["high_mhz"] == 900
    assert figures["overlap_pct"] == pytest.approx(20.0)
    assert figures["worst_pair"] == 2
    assert figures["gap"] is False


def test_band_figures_worst_first_uses_narrower_span():
    figures = measure.band_figures(bands((600, 710), (700, 750), (720, 820), (780, 900)))
    assert figures["overlap_pct"] == pytest.approx(20.0)
    assert figures["worst_pair"] == 0
    assert figures["gap"] is False


def test_band_figures_gap_is_negative():
    figures = measure.band_figures(bands((600, 700), (660, 760), (780, 900)))
    assert figures["overlap_pct"] == pytest.approx(-20.0)
    assert figures["worst_pair"] == 1
    assert figures["gap"] is True


def test_band_figures_pairs_by_code_not_frequency():
    table = bands((800, 900), (600, 700), (690, 810))
    figures = measure.band_figures(table)
    assert figures["low_mhz"] == 600
    assert figures["high_mhz"] == 900
    assert figures["overlap_pct"] == pytest.approx(-100.0)
    assert figures["worst_pair"] == 0
    assert figures["gap"] is True


def test_band_figures_falling_points():
    table = bands((700, 600), (770, 670))
    figures = measure.band_figures(table)
    assert figures["overlap_pct"] == pytest.approx(30.0)


@pytest.mark.parametrize(
    "table, message",
    [
        ([600.0, 700.0, 800.0], "2-D"),
        ([[600.0, np.nan], [650.0, 750.0]], "non-finite value at band 0, point 1"),
        ([[600.0, 700.0]], "at least 2 bands"),
        ([[600.0, 700.0], [650.0, 650.0]], "band 1 does not tune"),
        ([["a", "b"], ["c", "d"]], "not a numeric array"),
    ],
)
def test_band_figures_garbled(table, message):
    with pytest.raises(ValueError, match=message):
        measure.band_figures(table)


# kvco

def test_kvco_quadratic_exact():
    vctrl = np.linspace(0.3, 0.9, 7)
    freq = 5e8 + 8e8 * vctrl + 2e8 * vctrl**2
    assert measure.kvco(vctrl, freq, 0.62) == pytest.approx(8e8 + 4e8 * 0.62, rel=1e-9)


def test_kvco_uses_nearest_points():
    vctrl = np.array([0.8, 0.3, 0.5, 0.7, 0.4, 0.6])
    freq = 1e9 * vctrl
    freq[0] = 2e9
    freq[3] = 1.1e9
    assert measure.kvco(vctrl, freq, 0.44) == pytest.approx(1e9, rel=1e-9)


def test_kvco_falling_curve_is_negative():
    vctrl = np.linspace(0.4, 0.8, 5)
    assert measure.kvco(vctrl, 9e8 - 5e8 * vctrl, 0.6) == pytest.approx(-5e8, rel=1e-9)


@pytest.mark.parametrize(
    "vctrl, freq, at, message",
    [
        ([0.4, 0.5, 0.6], [1e9, 1.1e9, 1.2e9], 0.7, "outside the sweep"),
        ([0.4, 0.5], [1e9, 1.1e9], 0.45, "at least 3"),
        ([0.4, 0.5, 0.5], [1e9, 1.1e9, 1.2e9], 0.45, "repeated"),
        ([0.4, 0.5, 0.6], [1e9, np.nan, 1.2e9], 0.45, "non-finite"),
        ([0.4, 0.5, 0.6], [1e9, 1.1e9, 1.2e9, 1.3e9], 0.45, "unequal lengths"),
        ([0.4, 0.5, 0.6], [1e9, 1.1e9, 1.2e9], np.nan, "non-finite"),
    ],
)
def test_kvco_garbled(vctrl, freq, at, message):
    with pytest.raises(ValueError, match=message):
        measure.kvco(vctrl, freq, at)


# mismatch_pct

def pump_sweep(errors):
    vctrl = np.linspace(0.3, 0.9, 13)
    up = np.full(13, 20e-6)
    down = 20e-6 * (1 + np.asarray(errors))
    return vctrl, up, down


def expected_mismatch(error):
    return abs(1 - (1 + error)) / ((2 + error) / 2) * 100


def test_mismatch_pct_worst_first():
    errors = np.zeros(13)
    errors[0] = 0.5
    errors[3] = 0.04
    errors[6] = -0.02
    vctrl, up, down = pump_sweep(errors)
    assert vctrl[3] == pytest.approx(0.45)
    assert measure.mismatch_pct(vctrl, up, down) == pytest.approx(expected_mismatch(0.04), rel=1e-9)


def test_mismatch_pct_worst_last():
    errors = np.zeros(13)
    errors[12] = 0.5
    errors[4] = -0.02
    errors[9] = -0.04
    vctrl, up, down = pump_sweep(errors)
    assert vctrl[9] == pytest.approx(0.75)
    assert measure.mismatch_pct(vctrl, up, down) == pytest.approx(expected_mismatch(-0.04), rel=1e-9)


def test_mismatch_pct_own_window():
    errors = np.zeros(13)
    errors[2] = 0.1
    vctrl, up, down = pump_sweep(errors)
    assert measure.mismatch_pct(vctrl, up, down) == pytest.approx(0.0, abs=1e-12)
    assert measure.mismatch_pct(vctrl, up, down, low=0.35, high=0.4) == pytest.approx(expected_mismatch(0.1), rel=1e-9)


def test_mismatch_pct_descending_sweep():
    errors = np.zeros(13)
    errors[8] = -0.03
    vctrl, up, down = pump_sweep(errors)
    result = measure.mismatch_pct(vctrl[::-1], up[::-1], down[::-1])
    assert result == pytest.approx(expected_mismatch(-0.03), rel=1e-9)


def test_mismatch_pct_window_between_points():
    errors = np.zeros(13)
    errors[2] = 0.2
    errors[3] = 0.01
    vctrl, up, down = pump_sweep(errors)
    assert measure.mismatch_pct(vctrl, up, down, low=0.42, high=0.73) == pytest.approx(expected_mismatch(0.01), rel=1e-9)


def test_mismatch_pct_sweep_stops_short():
    vctrl, up, down = pump_sweep(np.zeros(13))
    short = vctrl <= 0.6 + 1e-12
    with pytest.raises(ValueError, match="does not cover the window"):
        measure.mismatch_pct(vctrl[short], up[short], down[short])


def test_mismatch_pct_single_point():
    with pytest.raises(ValueError, match="does not cover the window"):
        measure.mismatch_pct([0.45], [20e-6], [20e-6])


def test_mismatch_pct_sweep_gap():
    vctrl, up, down = pump_sweep(np.zeros(13))
    kept = np.ones(13, dtype=bool)
    kept[7] = False
    with pytest.raises(ValueError, match="gap from 0.6.* to 0.7.* V"):
        measure.mismatch_pct(vctrl[kept], up[kept], down[kept])
    assert measure.mismatch_pct(vctrl[kept], up[kept], down[kept], step=0.1) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("flip, name", [("up", "i_up"), ("down", "i_dn")])
def test_mismatch_pct_opposite_signs(flip, name):
    vctrl, up, down = pump_sweep(np.zeros(13))
    if flip == "up":
        up = -up
    else:
        down = -down
    with pytest.raises(ValueError, match=f"{name}: negative current .* at Vctrl 0.45 V"):
        measure.mismatch_pct(vctrl, up, down)


def test_mismatch_pct_swapped_pump():
    vctrl, up, down = pump_sweep(np.zeros(13))
    with pytest.raises(ValueError, match="i_up: negative current"):
        measure.mismatch_pct(vctrl, -up, -down)


def test_mismatch_pct_garbled():
    vctrl, up, down = pump_sweep(np.zeros(13))
    with pytest.raises(ValueError, match="does not cover the window"):
        measure.mismatch_pct(vctrl, up, down, low=1.0, high=1.1)
    with pytest.raises(ValueError, match="no Vctrl points"):
        measure.mismatch_pct(vctrl, up, down, low=0.62, high=0.63)
    dead = down.copy()
    dead[6] = 0.0
    with pytest.raises(ValueError, match="i_dn: zero current at Vctrl 0.6"):
        measure.mismatch_pct(vctrl, up, dead)
    broken = up.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError, match="i_up: non-finite"):
        measure.mismatch_pct(vctrl, broken, down)
    with pytest.raises(ValueError, match="unequal lengths"):
        measure.mismatch_pct(vctrl[:-1], up, down)
    with pytest.raises(ValueError, match="below low"):
        measure.mismatch_pct(vctrl, up, down, low=0.75, high=0.45)
    with pytest.raises(ValueError, match="step: must be positive"):
        measure.mismatch_pct(vctrl, up, down, step=0)


# lock_error

def locked_output(n, count=15, offset=100e-12):
    ref = clock(REF_PERIOD, count)
    return ref, grid(ref, n) + offset


def test_lock_error_perfect_grid_with_offset():
    ref, out = locked_output(12)
    assert measure.lock_error(ref, out, 12) == pytest.approx(0.0, abs=1e-16)


def test_lock_error_worst_first():
    ref, out = locked_output(12)
    start = np.searchsorted(out, ref[-11])
    out[start] += 8e-12
    out[start + 30] -= 4e-12
    assert measure.lock_error(ref, out, 12) == pytest.approx(6e-12, rel=1e-6)


def test_lock_error_worst_last():
    ref, out = locked_output(16)
    out[-1] -= 9e-12
    out[-50] += 3e-12
    assert measure.lock_error(ref, out, 16) == pytest.approx(6e-12, rel=1e-6)


def test_lock_error_ignores_edges_before_window():
    ref, out = locked_output(18)
    out[:18] += 300e-12
    assert measure.lock_error(ref, out, 18) == pytest.approx(0.0, abs=1e-16)
    assert measure.lock_error(ref, out, 18, cycles=14) == pytest.approx(150e-12, rel=1e-6)


def test_lock_error_follows_reference_period():
    ref = np.cumsum(np.tile([19.9e-9, 20.1e-9], 8))
    out = grid(ref, 14) + 40e-12
    assert measure.lock_error(ref, out, 14) == pytest.approx(0.0, abs=1e-16)


def test_lock_error_offset_of_half_an_output_period():
    ref = clock(REF_PERIOD, 15)
    out = grid(ref, 18) + REF_PERIOD / 36
    out += np.where(np.arange(out.size) % 2, 1e-12, -1e-12)
    assert measure.lock_error(ref, out, 18) == pytest.approx(1e-12, rel=1e-6)


def test_lock_error_edges_on_window_ends():
    ref = clock(REF_PERIOD, 15)
    out = clock(REF_PERIOD / 12, 12 * 14 + 6)
    out[12 * 4] += 1e-15
    out[12 * 14] -= 1e-15
    assert measure.lock_error(ref, out, 12) == pytest.approx(0.5e-15, rel=1e-3)


def test_lock_error_wrong_ratio_is_infinite():
    ref = clock(REF_PERIOD, 15)
    assert measure.lock_error(ref, grid(ref, 9), 18) == math.inf
    assert measure.lock_error(ref, grid(ref, 18), 9) == math.inf


def test_lock_error_off_frequency_is_large():
    ref = clock(REF_PERIOD, 15)
    out = clock(REF_PERIOD / 12 * 1.001, 200)
    assert measure.lock_error(ref, out, 12) > 50e-12


@pytest.mark.parametrize(
    "n, cycles, count, message",
    [
        (0, 10, 15, "n: must be at least 1"),
        (12.5, 10, 15, "whole number"),
        (12, 10, 10, "10 cycles need 11 edges, got 10"),
        (12, 0, 15, "cycles: must be at least 1"),
    ],
)
def test_lock_error_bad_arguments(n, cycles, count, message):
    ref, out = locked_output(12, count=count)
    with pytest.raises(ValueError, match=message):
        measure.lock_error(ref, out, n, cycles=cycles)


def test_lock_error_garbled_edges():
    ref, out = locked_output(12)
    with pytest.raises(ValueError, match="no edges between"):
        measure.lock_error(ref, out[:20], 12)
    broken = out.copy()
    broken[40] = np.nan
    with pytest.raises(ValueError, match="out_edges: non-finite"):
        measure.lock_error(ref, broken, 12)
    with pytest.raises(ValueError, match="ref_edges: edge times must increase"):
        measure.lock_error(ref[::-1], out, 12)


# spur_dbc

def modulated_loop(n, beta, offset=0.0):
    ref = clock(REF_PERIOD, 15)
    return ref, modulated_edges(n, beta, 14 * n + 1, offset)


def test_spur_dbc_known_beta():
    ref, out = modulated_loop(18, 0.02)
    assert measure.spur_dbc(ref, out, 18) == pytest.approx(20 * math.log10(0.01), abs=0.05)


def test_spur_dbc_doubles_with_beta():
    ref, out = modulated_loop(12, 0.04)
    assert measure.spur_dbc(ref, out, 12) == pytest.approx(20 * math.log10(0.02), abs=0.05)


def test_spur_dbc_offset_of_half_an_output_period():
    ref, out = modulated_loop(16, 0.02, offset=REF_PERIOD / 32)
    assert measure.spur_dbc(ref, out, 16) == pytest.approx(20 * math.log10(0.01), abs=0.05)


def test_spur_dbc_flat_error_is_floored():
    ref, out = locked_output(18, offset=200e-12)
    assert measure.spur_dbc(ref, out, 18) == -200.0


def test_spur_dbc_garbled():
    ref, out = locked_output(18)
    with pytest.raises(ValueError, match="needs n >= 3"):
        measure.spur_dbc(ref, out, 2)
    with pytest.raises(ValueError, match="not locked"):
        measure.spur_dbc(ref, np.delete(out, 200), 18)
    with pytest.raises(ValueError, match="non-finite"):
        measure.spur_dbc([0, np.nan, 4e-8], out, 18)
    with pytest.raises(ValueError, match="10 cycles need 11 edges"):
        measure.spur_dbc(ref[:5], out, 18)


def wandering_loop(n, beta, wander, rate, count=25):
    """Modulated output edges over `count` reference periods, moved by a slow phase wander of amplitude `wander` s."""
    ref = clock(REF_PERIOD, count)
    out = modulated_edges(n, beta, (count - 1) * n + 1)
    return ref, out + wander * np.sin(2 * np.pi * rate * out + 1.1)


def plain_bin_dbc(ref, out, n, end):
    """The f_ref bin of one window without the drift fit, as the spur was read before."""
    window = ref[end - 10:end + 1]
    inside = out[(out >= window[0] - REF_PERIOD / (2 * n)) & (out < window[-1] - REF_PERIOD / (2 * n))]
    index = np.arange(inside.size)
    deviation = inside - (window[0] + index * REF_PERIOD / n)
    amplitude = abs(2 / index.size * np.sum(deviation * np.exp(-2j * np.pi * index / n)))
    return 20 * math.log10(np.pi * n / REF_PERIOD * amplitude)


@pytest.mark.parametrize("rate", [0.5e6, 1e6, 2e6])
def test_spur_windows_known_spur_under_wander(rate):
    beta = 2 * 10 ** (-80 / 20)
    ref, out = wandering_loop(18, beta, 2e-12, rate)
    spurs, _ = measure.spur_windows(ref, out, 18, 2, 22)
    assert spurs.size == 11
    assert np.all(abs(spurs + 80) < 1.5)
    assert np.all(abs(np.diff(spurs)) < 3)


def test_spur_windows_wander_moves_the_plain_bin():
    beta = 2 * 10 ** (-80 / 20)
    ref, out = wandering_loop(18, beta, 2e-12, 1e6)
    plain = [plain_bin_dbc(ref, out, 18, end) for end in range(12, 23)]
    assert max(plain) - min(plain) > 6


def test_spur_windows_residual_is_the_edge_noise():
    ref, out = wandering_loop(18, 0.0, 0.0, 1e6)
    noisy = out + np.random.default_rng(3).normal(0.0, 50e-15, out.size)
    _, residual = measure.spur_windows(ref, noisy, 18, 2, 22)
    assert residual == pytest.approx(50e-15, rel=0.15)


def test_spur_floor_follows_the_noise():
    ref = clock(REF_PERIOD, 25)
    low = measure.spur_floor(ref, 18, 2, 22, 50e-15)
    high = measure.spur_floor(ref, 18, 2, 22, 100e-15)
    assert -110 < low < -85
    assert high - low == pytest.approx(6.02, abs=0.2)
    assert measure.spur_floor(ref, 18, 2, 22, 0.0) == -200.0


def test_spur_windows_garbled():
    ref, out = wandering_loop(18, 0.0, 0.0, 1e6)
    with pytest.raises(ValueError, match="hold no window"):
        measure.spur_windows(ref, out, 18, 2, 11)
    with pytest.raises(ValueError, match="hold no window"):
        measure.spur_windows(ref, out, 18, 2, 25)
    with pytest.raises(ValueError, match="not locked"):
        measure.spur_windows(ref, np.delete(out, 100), 18, 2, 22)
    with pytest.raises(ValueError, match="must not be negative"):
        measure.spur_floor(ref, 18, 2, 22, -1e-15)


# ripple_windows

def test_ripple_windows_known_amplitude_under_drift():
    ref = clock(REF_PERIOD, 25)
    t = np.linspace(0, ref[-1], 200001)
    vctrl = 0.6 + 1e-4 * np.cos(2 * np.pi * t / REF_PERIOD + 0.4) + 2e-3 * np.sin(2 * np.pi * 1e6 * t)
    amplitudes = measure.ripple_windows(t, vctrl, ref, 2, 22)
    assert amplitudes.size == 11
    assert np.all(abs(amplitudes / 1e-4 - 1) < 0.02)


def test_ripple_windows_garbled():
    ref = clock(REF_PERIOD, 25)
    t = np.linspace(0, ref[-1], 2001)
    with pytest.raises(ValueError, match="does not cover"):
        measure.ripple_windows(t[:1000], np.zeros(1000), ref, 2, 22)
    with pytest.raises(ValueError, match="unequal lengths"):
        measure.ripple_windows(t, np.zeros(5), ref, 2, 22)


# static_phase

def test_static_phase_late_is_positive():
    ref = clock(REF_PERIOD, 20)
    fb = ref + np.where(np.arange(20) < 10, 500e-12, 30e-12)
    assert measure.static_phase(ref, fb) == pytest.approx(30e-12, rel=1e-6)


def test_static_phase_early_is_negative():
    ref = clock(REF_PERIOD, 20, start=1e-6)
    fb = ref - np.linspace(100e-12, 10e-12, 20)
    assert measure.static_phase(ref, fb, cycles=4) == pytest.approx(-np.mean(np.linspace(100e-12, 10e-12, 20)[-4:]), rel=1e-6)


def test_static_phase_skips_fb_edge_past_reference():
    ref = clock(REF_PERIOD, 20)
    fb = np.append(ref - 20e-12, ref[-1] + REF_PERIOD - 20e-12)
    assert measure.static_phase(ref, fb) == pytest.approx(-20e-12, rel=1e-6)


def test_static_phase_garbled():
    ref = clock(REF_PERIOD, 20)
    with pytest.raises(ValueError, match="10 cycles need 10 fb edges"):
        measure.static_phase(ref, ref[:5])
    with pytest.raises(ValueError, match="fb_edges: non-finite"):
        measure.static_phase(ref, np.append(ref[:-1], np.inf))
    with pytest.raises(ValueError, match="ref_edges: needs at least 2"):
        measure.static_phase(ref[:1], ref)
    with pytest.raises(ValueError, match="1-D"):
        measure.static_phase(ref.reshape(4, 5), ref)


# phase_error_series

def test_phase_error_series_per_reference_cycle():
    ref = clock(REF_PERIOD, 12)
    error = 1e-9 * np.exp(-np.arange(12) / 3) * np.cos(np.arange(12))
    times, errors = measure.phase_error_series(ref, ref + error)
    np.testing.assert_array_equal(times, ref)
    np.testing.assert_allclose(errors, error, atol=1e-18)


def test_phase_error_series_trims_to_fb_edges():
    ref = clock(REF_PERIOD, 12)
    fb = ref[3:9] - 50e-12
    times, errors = measure.phase_error_series(ref, fb)
    np.testing.assert_array_equal(times, ref[3:9])
    np.testing.assert_allclose(errors, -50e-12, rtol=1e-6)


def test_phase_error_series_garbled():
    ref = clock(REF_PERIOD, 12)
    with pytest.raises(ValueError, match="no ref edges"):
        measure.phase_error_series(ref, ref[-2:] + 10 * REF_PERIOD)
    with pytest.raises(ValueError, match="fb_edges: needs at least 2"):
        measure.phase_error_series(ref, [])
    with pytest.raises(ValueError, match="ref_edges: non-finite"):
        measure.phase_error_series(np.append(ref, np.nan), ref)


# average_power

def test_average_power_window_between_samples():
    t = np.array([0, 4, 6, 10]) * 1e-9
    i = np.array([1, 1, 3, 3]) * 1e-3
    assert measure.average_power(t, i, 1.2, 2e-9, 8e-9) == pytest.approx(2.4e-3, rel=1e-9)
    assert measure.average_power(t, -i, 1.2, 0.0, 4e-9) == pytest.approx(1.2e-3, rel=1e-9)
    assert measure.average_power(t, i, np.full(4, 1.0), 6e-9, 10e-9) == pytest.approx(3e-3, rel=1e-9)


def test_average_power_takes_magnitude():
    t = np.linspace(0, 1e-6, 1001)
    i = 2e-3 * np.sign(np.sin(2 * np.pi * 5e6 * t + 0.1))
    assert measure.average_power(t, i, 1.2, 0, 1e-6) == pytest.approx(2.4e-3, rel=1e-2)


def test_average_power_garbled():
    t = np.array([0, 4, 6, 10]) * 1e-9
    i = np.array([1, 1, 3, 3]) * 1e-3
    with pytest.raises(ValueError, match="reaches outside the data"):
        measure.average_power(t, i, 1.2, 2e-9, 12e-9)
    with pytest.raises(ValueError, match="reaches outside the data"):
        measure.average_power(t, i, 1.2, -1e-9, 8e-9)
    with pytest.raises(ValueError, match="must follow"):
        measure.average_power(t, i, 1.2, 8e-9, 2e-9)
    with pytest.raises(ValueError, match="must follow"):
        measure.average_power(t, i, 1.2, 2e-9, 2e-9)
    with pytest.raises(ValueError, match="i: non-finite"):
        measure.average_power(t, [1e-3, np.nan, 1e-3, 1e-3], 1.2, 2e-9, 8e-9)
    with pytest.raises(ValueError, match="unequal lengths"):
        measure.average_power(t, i, [1.2, 1.2], 2e-9, 8e-9)
    with pytest.raises(ValueError, match="not monotonic"):
        measure.average_power(t[::-1], i, 1.2, 2e-9, 8e-9)


# settling

def step_response():
    t = np.arange(0, 3e-6, 1e-9)
    err = np.where(t < 1e-6, 5e-9, -1e-9 * np.exp(-(t - 1e-6) / 0.2e-6))
    return t, err


def test_settling_exponential():
    t, err = step_response()
    peak, time = measure.settling(t, err, 1e-11, 1e-6)
    assert peak == pytest.approx(1e-9, rel=1e-9)
    assert time == pytest.approx(0.2e-6 * math.log(100), rel=1e-3)


def test_settling_counts_last_excursion():
    t, err = step_response()
    err[2500] = 3e-11
    peak, time = measure.settling(t, err, 1e-11, 1e-6)
    assert time == pytest.approx(1.5e-6, abs=1e-9)
    err[1100] = -4e-9
    peak, time = measure.settling(t, err, 1e-11, 1e-6)
    assert peak == pytest.approx(4e-9)


def test_settling_never_and_already():
    t, err = step_response()
    assert measure.settling(t, err, 1e-15, 1e-6)[1] is None
    assert measure.settling(t, err, 2e-9, 1e-6) == (pytest.approx(1e-9), 0.0)


def test_settling_garbled():
    t, err = step_response()
    with pytest.raises(ValueError, match="lies after the data"):
        measure.settling(t, err, 1e-11, 5e-6)
    with pytest.raises(ValueError, match="tolerance: must be positive"):
        measure.settling(t, err, 0.0, 1e-6)
    with pytest.raises(ValueError, match="unequal lengths"):
        measure.settling(t, err[:-1], 1e-11, 1e-6)
    broken = err.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError, match="err: non-finite"):
        measure.settling(t, broken, 1e-11, 1e-6)
