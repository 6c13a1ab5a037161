"""Oscillator deck writer tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import osc_deck  # noqa: E402

DEFAULTS = dict(first_wait=80e-9, wait=80e-9, settle=2e-9, periods=2, tail=0.3e-9)


def test_deck_defaults_are_the_tested_ones():
    defaults = osc_deck.deck.__defaults__
    assert dict(zip(("first_wait", "wait", "settle", "periods", "tail"), defaults)) == DEFAULTS


def test_schedule_reads_every_code_once_at_every_point():
    segments, stop = osc_deck.schedule(**DEFAULTS)
    assert sorted((point, code) for point, code, *_ in segments) == [(point, code) for point in range(5) for code in range(32)]
    assert stop == pytest.approx(segments[-1][4] + DEFAULTS["tail"])


def test_schedule_windows_follow_their_waits():
    segments, _ = osc_deck.schedule(**DEFAULTS)
    for point, code, begin, opens, closes in segments:
        wait = 0.0
        if code == 0:
            wait = DEFAULTS["first_wait"] if point == 0 else DEFAULTS["wait"]
        settle = 5e-9 if code % 8 == 0 else 2e-9
        assert opens - begin == pytest.approx(wait + settle)
        assert closes - opens == pytest.approx(2 * osc_deck.period_bound(code, osc_deck.VCTRL[point]))
    starts = [begin for _, _, begin, _, _ in segments]
    assert all(later > earlier for earlier, later in zip(starts, starts[1:]))


def test_period_bound_falls_with_code_and_vctrl():
    assert osc_deck.period_bound(0, 0.45) > osc_deck.period_bound(31, 0.45) > osc_deck.period_bound(31, 0.75)


def test_committed_deck_matches_the_writer():
    text, _ = osc_deck.deck()
    assert (ROOT / "bench" / "osc.sp").read_text() == text, "bench/osc.sp is stale, rerun bench/osc_deck.py"
