# Deck store shared by the benches of one sign-off

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "bench"))
import deckstore  # noqa: E402

CELL = """* The cells of bench {bench}
.subckt inv a y vdd vss
m1 y a vdd vdd pmod w={w}
m2 y a vss vss nmod w=1u
.ends
"""


def deck(folder, bench="model", w="2u", title="* Ring at 27 C", extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(CELL.format(bench=bench, w=w))
    path = folder / "osc.sp"
    path.write_text(f'{title}\n.include "{folder / "cells.spice"}"\n* a comment of this bench\nx1 in out vdd 0 inv\n{extra}.end\n')
    return path


def test_same_circuit_from_two_benches_has_one_key(tmp_path):
    first = deck(tmp_path / "model", bench="model")
    second = deck(tmp_path / "loop", bench="loop")
    assert deckstore.key(first, "set num_threads=1") == deckstore.key(second, "set num_threads=1")


@pytest.mark.parametrize("change", [{"w": "3u"}, {"title": "* Ring at 125 C"}, {"extra": ".temp 125\n"}])
def test_a_change_in_what_ngspice_reads_changes_the_key(tmp_path, change):
    base = deckstore.key(deck(tmp_path / "a"), "")
    assert deckstore.key(deck(tmp_path / "b", **change), "") != base


def test_a_nested_include_and_the_start_file_are_keyed(tmp_path):
    path = deck(tmp_path / "a")
    inner = tmp_path / "a" / "inner.spice"
    inner.write_text("r1 a b 1k\n")
    (tmp_path / "a" / "cells.spice").write_text(CELL.format(bench="model", w="2u") + f'.include "{inner}"\n')
    base = deckstore.key(path, "")
    inner.write_text("r1 a b 2k\n")
    assert deckstore.key(path, "") != base
    assert deckstore.key(path, "osdi other.osdi") != deckstore.key(path, "")


def test_a_missing_include_fails(tmp_path):
    path = deck(tmp_path / "a")
    (tmp_path / "a" / "cells.spice").unlink()
    with pytest.raises(SystemExit, match="does not exist"):
        deckstore.key(path, "")


def simulator(path, calls, fail=False):
    def simulate():
        calls.append(path)
        if fail:
            raise SystemExit("ngspice failed")
        (path.parent / "osc_wave.txt").write_text(f"wave of {path.parent.name}\n")
        path.with_suffix(".log").write_text("f = 1\n")
        return "f = 1\n"
    return simulate


def test_the_second_bench_takes_the_log_and_files_of_the_first(tmp_path, monkeypatch):
    monkeypatch.setenv("CANLUME_DECK_STORE", str(tmp_path / "store"))
    calls = []
    first = deck(tmp_path / "model")
    assert deckstore.run(first, first.with_suffix(".log"), "", simulator(first, calls)) == "f = 1\n"
    second = deck(tmp_path / "loop", bench="loop")
    assert deckstore.run(second, second.with_suffix(".log"), "", simulator(second, calls)) == "f = 1\n"
    assert calls == [first]
    assert (second.parent / "osc_wave.txt").read_text() == "wave of model\n"
    assert second.with_suffix(".log").read_text() == "f = 1\n"


def test_a_failed_run_is_not_stored(tmp_path, monkeypatch):
    monkeypatch.setenv("CANLUME_DECK_STORE", str(tmp_path / "store"))
    calls = []
    path = deck(tmp_path / "model")
    with pytest.raises(SystemExit):
        deckstore.run(path, path.with_suffix(".log"), "", simulator(path, calls, fail=True))
    deckstore.run(path, path.with_suffix(".log"), "", simulator(path, calls))
    assert len(calls) == 2


def test_without_a_store_every_deck_runs(tmp_path, monkeypatch):
    monkeypatch.delenv("CANLUME_DECK_STORE", raising=False)
    calls = []
    path = deck(tmp_path / "model")
    for _ in range(2):
        deckstore.run(path, path.with_suffix(".log"), "", simulator(path, calls))
    assert len(calls) == 2
