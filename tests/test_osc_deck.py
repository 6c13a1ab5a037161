"""Oscillator deck writer tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import osc_deck  # noqa: E402

DEFAULTS = dict(first_wait=80e-9, settle=2e-9, periods=2, tail=0.3e-9)
POINTS = {"osc.sp": (0.45, 0.75), "osc_model.sp": (0.15, 0.3, 0.45, 0.525, 0.6, 0.675, 0.75, 0.9, 1.05)}
WAITS = {"osc.sp": (200e-9,), "osc_model.sp": (120e-9, 120e-9, 80e-9, 80e-9, 80e-9, 80e-9, 120e-9, 120e-9)}


def timing(name):
    return DEFAULTS | {"wait": WAITS[name]}


def test_deck_defaults_are_the_tested_ones():
    print("deck writer: default timing")
    defaults = osc_deck.deck.__defaults__
    assert dict(zip(("first_wait", "wait", "settle", "periods", "tail", "step", "trtol"), defaults[1:])) == DEFAULTS | {"wait": None, "step": 40e-12, "trtol": 3}


def test_decks_read_their_points_with_their_waits():
    print("deck writer: Vctrl points and waits of the row and model decks")
    assert {name: points for name, (_, points, _) in osc_deck.DECKS.items()} == POINTS
    assert {name: wait for name, (_, _, wait) in osc_deck.DECKS.items()} == WAITS


@pytest.mark.parametrize("name", sorted(POINTS))
def test_schedule_reads_every_code_once_at_every_point(name):
    print(f"deck writer: every code once at every point of {name}")
    points = POINTS[name]
    segments, stop = osc_deck.schedule(points, **timing(name))
    assert [(point, code) for point, code, *_ in segments] == [(point, code) for point in range(len(points)) for code in range(32)]
    assert stop == pytest.approx(segments[-1][4] + DEFAULTS["tail"])


@pytest.mark.parametrize("name", sorted(POINTS))
def test_schedule_windows_follow_their_waits(name):
    print(f"deck writer: waits, settling and windows of {name}")
    points = POINTS[name]
    segments, _ = osc_deck.schedule(points, **timing(name))
    for point, code, begin, opens, closes in segments:
        wait = 0.0
        if code == 0:
            wait = DEFAULTS["first_wait"] if point == 0 else WAITS[name][point - 1]
        settle = 5e-9 if code % 8 == 0 else 2e-9
        assert opens - begin == pytest.approx(wait + settle)
        assert closes - opens == pytest.approx(2 * osc_deck.period_bound(code, points[point]))
    starts = [begin for _, _, begin, _, _ in segments]
    assert all(later > earlier for earlier, later in zip(starts, starts[1:]))


def test_row_windows_equal_the_model_windows_at_the_ends():
    print("deck writer: the row deck's windows are the model deck's at 0.45 and 0.75 V, after its longer wait")
    row, _ = osc_deck.schedule(POINTS["osc.sp"], **timing("osc.sp"))
    model, _ = osc_deck.schedule(POINTS["osc_model.sp"], **timing("osc_model.sp"))
    ends = [POINTS["osc_model.sp"].index(volts) for volts in POINTS["osc.sp"]]
    for point, code, begin, opens, closes in row:
        match = next(segment for segment in model if segment[:2] == (ends[point], code))
        longer = 0.0
        if code == 0:
            longer = (DEFAULTS["first_wait"] - WAITS["osc_model.sp"][ends[0] - 1],
                      WAITS["osc.sp"][0] - WAITS["osc_model.sp"][ends[1] - 1])[point]
        offset = match[2] - begin
        assert (match[3] - offset + longer, match[4] - offset + longer) == pytest.approx((opens, closes), abs=1e-15)


def test_period_bound_falls_with_code_and_vctrl():
    print("deck writer: period bound")
    assert osc_deck.period_bound(0, 0.45) > osc_deck.period_bound(31, 0.45) > osc_deck.period_bound(31, 0.75)


@pytest.mark.parametrize("name", sorted(POINTS))
def test_committed_deck_matches_the_writer(name):
    print(f"deck writer: bench/{name} is fresh")
    text, _ = osc_deck.deck(name)
    assert (ROOT / "bench" / name).read_text() == text, f"bench/{name} is stale, rerun bench/osc_deck.py"
    assert text.split("\n")[1] == "* Written by bench/osc_deck.py; change the writer and rerun it."


# synthetic waves for osc_post
def frequency_of(code, vctrl):
    """Known frequency of a band, 1.3 times the writer's slowest, so every window holds two whole periods."""
    return 1.3 / osc_deck.period_bound(code, vctrl)


def synthetic_wave(folder, name, drop=0, step=20e-12):
    """osc_wave.txt laid out as the deck's schedule, with a sine of known frequency in each segment."""
    points = POINTS[name]
    segments, stop = osc_deck.schedule(points, **timing(name))
    segments = segments[:len(segments) - drop]
    time = np.arange(0, stop, step)
    frequency = np.zeros_like(time)
    codes = np.zeros(time.size, dtype=int)
    vctrl = np.zeros_like(time)
    window = np.zeros_like(time)
    for point, code, begin, opens, closes in segments:
        after = time >= begin
        frequency[after] = frequency_of(code, points[point])
        codes[after] = code
        vctrl[after] = points[point]
        window[(time >= opens) & (time <= closes)] = 1.0
    phase = np.concatenate(([0.0], np.cumsum(2 * np.pi * frequency[:-1] * step)))
    columns = [time, 0.6 + 0.6 * np.sin(phase), window, -1e-3 * (1 + codes / 100), vctrl]
    columns += [1.2 * ((codes >> bit) & 1) for bit in range(5)]
    header = "time v(osc) v(window) vvco#branch v(vctrl) " + " ".join(f"v(band{bit})" for bit in range(5))
    np.savetxt(folder / "osc_wave.txt", np.column_stack(columns), header=header, comments="", fmt="%.9e")


def run_post(folder, *options):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "osc_post.py"), *options], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)}, timeout=120)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done, figures


@pytest.mark.parametrize("name,options", [("osc.sp", ()), ("osc_model.sp", ("--model",))])
def test_post_reads_the_known_table(tmp_path, name, options):
    print(f"osc_post: known frequencies laid out as {name}")
    points = POINTS[name]
    synthetic_wave(tmp_path, name)
    done, figures = run_post(tmp_path, *options)
    assert done.returncode == 0, done.stderr

    # compare the table cell by cell
    rows = [line.split(",") for line in (tmp_path / "osc_table.csv").read_text().split("\n")[1:] if line]
    assert [(int(band), float(vctrl)) for band, vctrl, _, _ in rows] == [(band, point) for band in range(32) for point in points]
    for band, vctrl, mhz, ma in rows:
        assert float(mhz) == pytest.approx(frequency_of(int(band), float(vctrl)) / 1e6, rel=1e-3)
        assert float(ma) == pytest.approx(1 + int(band) / 100, abs=1e-3)

    # check the figures and which of them the deck prints
    assert float(figures["low_mhz"]) == pytest.approx(frequency_of(0, 0.45) / 1e6, rel=1e-3)
    assert float(figures["high_mhz"]) == pytest.approx(frequency_of(31, 0.75) / 1e6, rel=1e-3)
    assert {"overlap_pct", "worst_pair", "step_max_pct"} <= set(figures)
    assert ("kvco_per_f_min" in figures) == (0.6 in points)


@pytest.mark.parametrize("name,options", [("osc.sp", ("--model",)), ("osc_model.sp", ())])
def test_post_fails_on_the_other_deck(tmp_path, name, options):
    print(f"osc_post: a wave of {name} read as the other deck")
    synthetic_wave(tmp_path, name)
    done, figures = run_post(tmp_path, *options)
    assert done.returncode != 0 and "windows of" in done.stderr
    assert not figures and not (tmp_path / "osc_table.csv").exists()


@pytest.mark.parametrize("options", [(), ("--model",)])
def test_post_fails_on_a_window_count_that_fits_neither(tmp_path, options):
    print(f"osc_post: 63 windows, read with {options or 'no option'}")
    synthetic_wave(tmp_path, "osc.sp", drop=1)
    done, figures = run_post(tmp_path, *options)
    assert done.returncode != 0 and "found 63 window starts" in done.stderr
    assert not figures


def test_post_fails_without_a_wave(tmp_path):
    print("osc_post: no osc_wave.txt")
    done, figures = run_post(tmp_path)
    assert done.returncode != 0 and not figures


def test_subset_deck_reads_its_codes_at_every_point():
    print("deck writer: three bands at every model point")
    codes = [25, 26, 27]
    segments, _ = osc_deck.schedule(POINTS["osc_model.sp"], **timing("osc_model.sp"), codes=codes)
    assert [(point, code) for point, code, *_ in segments] == [(point, code) for point in range(9) for code in codes]
    for point, code, begin, opens, _ in segments:
        wait = 0.0
        if code == codes[0]:
            wait = DEFAULTS["first_wait"] if point == 0 else WAITS["osc_model.sp"][point - 1]
        assert opens - begin == pytest.approx(wait + 2e-9)


def test_scan_deck_reads_every_code_at_one_point():
    print("deck writer: every band at 0.6 V alone")
    text, stop = osc_deck.deck("osc_model.sp", points=(0.6,))
    assert "vctrl_source vctrl_drive 0 pwl(0.0000n 0.6)" in text
    assert text.count("\nxbit") == 5
    full_text, full_stop = osc_deck.deck("osc_model.sp")
    assert stop < full_stop / 5


def test_subset_deck_takes_the_waits_of_its_own_steps():
    print("deck writer: waits of a deck over some points")
    _, stop = osc_deck.deck("osc_model.sp", codes=[26])
    segments, expected = osc_deck.schedule(POINTS["osc_model.sp"], **timing("osc_model.sp"), codes=[26])
    assert stop == pytest.approx(expected)
    with pytest.raises(ValueError, match="must rise through the points"):
        osc_deck.deck("osc_model.sp", points=(0.6, 0.5))


def test_subset_deck_starts_on_its_first_code():
    print("deck writer: band bits of a deck that starts on band 25")
    text, _ = osc_deck.deck("osc_model.sp", codes=[25, 26, 27])
    starts = {line.split()[0]: line.split("pwl(")[1].split()[1].rstrip(")") for line in text.split("\n") if line.startswith("vbit")}
    assert starts == {f"vbit{bit}": "0" if (25 >> bit) & 1 else "{vdd}" for bit in range(5)}
