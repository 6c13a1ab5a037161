"""Slip count of the logic bench's plant"""

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
pytest.importorskip("cocotb")

from plant import PERIOD_PS, Plant, load_parameters  # noqa: E402

PINS = ("pd", "settle", "preset", "enable", "ratio", "band", "clock_good", "gate_enable", "core_rst_n")


def slips(cycles):
    """Slips counted over fb edge times given per reference cycle, in ps from its edge."""
    plant = Plant(SimpleNamespace(**dict.fromkeys(PINS)), load_parameters("tt"))
    for times in cycles:
        plant.pair(times)
        plant.cycles += 1
    return plant.slips


def run_at(ratio, cycles, offset=500):
    """Per-cycle fb edge times of an fb running at ratio times the reference rate."""
    edges = [offset + index * PERIOD_PS / ratio for index in range(int(cycles * ratio) + 2)]
    return [[int(edge - cycle * PERIOD_PS) for edge in edges if cycle * PERIOD_PS <= edge < (cycle + 1) * PERIOD_PS]
            for cycle in range(cycles)]


def test_steady_lock_counts_nothing():
    assert slips([[100]] * 100) == 0


def test_edge_dithering_across_the_reference_counts_nothing():
    wobble = [[100], [PERIOD_PS // 4, 3 * PERIOD_PS // 4], []]
    assert slips(wobble * 20 + [[100]]) == 0


def test_edge_moving_across_the_reference_counts_nothing():
    assert slips([[100]] * 10 + [[100, PERIOD_PS - 100]] + [[PERIOD_PS - 100]] * 10) == 0


@pytest.mark.parametrize("ratio", [0.99, 1 / 0.99])
def test_one_percent_off_slips_once_per_hundred_cycles(ratio):
    assert slips(run_at(ratio, 1000)) in (9, 10)


def test_stopped_fb_loses_every_cycle():
    assert slips([[100]] * 5 + [[]] * 10) == 10
