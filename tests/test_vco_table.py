"""Tuning table tests"""

import numpy as np
import pytest

from measure.edges import paired_frequency
from measure.vco import band_codes, tuning_table

POINTS = (0.45, 0.6, 0.75)


# band_codes

def test_band_codes_reads_bit_zero_first():
    bits = [[0.0, 1.2, 0.0, 1.2], [0.0, 0.0, 1.2, 1.2], [1.2, 0.0, 0.0, 1.2]]
    np.testing.assert_array_equal(band_codes(bits, 0.0, 1.2), [4, 1, 2, 7])


def test_band_codes_threshold_is_the_middle():
    bits = [[0.25, 0.95], [0.95, 0.25]]
    np.testing.assert_array_equal(band_codes(bits, 0.0, 1.2), [2, 1])


@pytest.mark.parametrize(
    "bits, low, high, message",
    [
        ([[0.0, 0.6]], 0.0, 1.2, "bit 0: 0.6 at sample 1 lies mid-edge"),
        ([[0.0, 1.2], [0.0, 0.4]], 0.0, 1.2, "bit 1: 0.4 at sample 1"),
        ([[0.0, 1.2], [0.0]], 0.0, 1.2, "unequal lengths"),
        ([], 0.0, 1.2, "at least 1 bit"),
        ([[0.0, np.nan]], 0.0, 1.2, "non-finite"),
        ([[0.0, 1.2]], 1.2, 1.2, "must lie above"),
    ],
)
def test_band_codes_garbled(bits, low, high, message):
    with pytest.raises(ValueError, match=message):
        band_codes(bits, low, high)


# tuning_table

def readings(order):
    """Readings of 4 bands at 3 points in the given order, frequency 1000 band + 100 point."""
    cells = [(band, point) for point in range(3) for band in range(4)]
    cells = [cells[index] for index in order]
    frequency = [1000 * band + 100 * point for band, point in cells]
    codes = [band for band, _ in cells]
    vctrl = [POINTS[point] + 0.002 for _, point in cells]
    return frequency, codes, vctrl


def test_tuning_table_places_each_reading():
    table = tuning_table(*readings(range(12)), POINTS, 4)
    assert table.shape == (4, 3)
    assert table[2, 1] == 2100
    assert table[3, 0] == 3000
    assert table[0, 2] == 200


def test_tuning_table_order_does_not_matter():
    forward = tuning_table(*readings(range(12)), POINTS, 4)
    backward = tuning_table(*readings(range(11, -1, -1)), POINTS, 4)
    np.testing.assert_array_equal(forward, backward)


def test_tuning_table_missing_cell():
    frequency, codes, vctrl = readings(range(11))
    with pytest.raises(ValueError, match="band 3 at 0.75 V never read"):
        tuning_table(frequency, codes, vctrl, POINTS, 4)


def test_tuning_table_repeated_cell():
    frequency, codes, vctrl = readings(list(range(11)) + [0])
    with pytest.raises(ValueError, match="band 0 at 0.45 V read twice"):
        tuning_table(frequency, codes, vctrl, POINTS, 4)


def test_tuning_table_off_point_vctrl():
    frequency, codes, vctrl = readings(range(12))
    vctrl[5] = 0.53
    with pytest.raises(ValueError, match="0.53 V lies off every point"):
        tuning_table(frequency, codes, vctrl, POINTS, 4)


@pytest.mark.parametrize(
    "codes, message",
    [
        ([0, 1, 2, 4], "whole codes 0 to 3"),
        ([0, 1, 2, -1], "whole codes"),
        ([0, 1, 2, 2.5], "whole codes"),
        ([0, 1, 2], "unequal lengths"),
    ],
)
def test_tuning_table_garbled_codes(codes, message):
    with pytest.raises(ValueError, match=message):
        tuning_table([1.0, 2.0, 3.0, 4.0], codes, [0.45] * 4, POINTS, 4)


# paired_frequency

def test_paired_frequency_pools_both_edges():
    rises = 1e-9 * np.arange(10)
    falls = rises + 0.3e-9
    assert paired_frequency(rises, falls, 2.5e-9, 5.4e-9) == pytest.approx(1e9, rel=1e-12)


def test_paired_frequency_counts_whole_periods_of_each_kind():
    # two rise periods and one fall period inside the window
    rises = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    falls = np.array([0.6, 1.6, 3.6]) * 1e-9
    assert paired_frequency(rises, falls, 0.5e-9, 3.1e-9) == pytest.approx(1e9, rel=1e-12)
    slow = np.array([0.0, 2.0, 4.0]) * 1e-9
    assert paired_frequency(slow, slow + 1.2e-9, 0.0, 4.0e-9) == pytest.approx(0.5e9, rel=1e-12)


def test_paired_frequency_skips_edges_outside():
    rises = np.concatenate((np.arange(5) * 2e-9, 10e-9 + np.arange(5) * 1.25e-9, 17e-9 + np.arange(3) * 3e-9))
    falls = rises + 0.4e-9
    assert paired_frequency(rises, falls, 10e-9, 15.5e-9) == pytest.approx(800e6, rel=1e-12)


def test_paired_frequency_garbled():
    rises = 1e-9 * np.arange(10)
    with pytest.raises(ValueError, match="at least 2 falls, found 1"):
        paired_frequency(rises, [1.5e-9, 7e-9], 1e-9, 3e-9)
    with pytest.raises(ValueError, match="at least 2 rises, found 0"):
        paired_frequency(rises, rises + 0.5e-9, 1.1e-9, 1.9e-9)
    with pytest.raises(ValueError, match="edge times must increase"):
        paired_frequency([0, 2e-9, 1e-9], rises, 0, 3e-9)
    with pytest.raises(ValueError, match="non-finite"):
        paired_frequency(rises, [0, np.nan, 2e-9], 0, 3e-9)
    with pytest.raises(ValueError, match="stop"):
        paired_frequency(rises, rises, 3e-9, 1e-9)
