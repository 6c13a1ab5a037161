"""X and Z reads of the logic bench's plant"""

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
pytest.importorskip("cocotb")

from plant import Plant, load_parameters  # noqa: E402

LEVELS = dict(pd=0, settle=0, preset=0, enable=1, ratio=3, band=26, clock_good=1, gate_enable=1, core_rst_n=1)
DRIVEN = ("fb_count", "fb_times", "fb_high", "fb_strobe", "late", "early", "hi", "lo")


class Level:
    """A pin's value as cocotb gives it: 0, 1, a number, or a string holding X or Z."""

    def __init__(self, level):
        self.level = level
        self.is_resolvable = not isinstance(level, str)

    def __int__(self):
        if not self.is_resolvable:
            raise ValueError(f"{self.level} is not resolvable")
        return self.level

    def __str__(self):
        return str(self.level)


def bench(**levels):
    pins = dict(LEVELS, **levels)
    handles = {name: SimpleNamespace(value=Level(level)) for name, level in pins.items()}
    handles.update({name: SimpleNamespace(value=0) for name in DRIVEN})
    plant = Plant(SimpleNamespace(**handles), load_parameters("tt"), band=26)

    # Start with the PFD enabled already, as in a locked loop, so that no release is timed
    plant.enabled = pins["enable"]
    return plant


def test_resolved_pins_read_as_integers():
    print("resolved pins read as integers, nothing kept")
    plant = bench()
    assert plant.read("band") == 26 and plant.read("clock_good") == 1
    assert plant.unknown_count == 0 and plant.unknown_text() == ""


def test_x_or_z_reads_none_and_names_the_pin():
    print("X on clock_good and Z on band: None, kept with the cycle")
    plant = bench(clock_good="x", band="zzzzz")
    plant.cycles = 7
    assert plant.read("clock_good") is None
    assert plant.read("band") is None
    assert plant.unknown_count == 2
    assert plant.unknown_text() == "clock_good read x at cycle 7, band read zzzzz at cycle 7 (2 X or Z reads)"
    assert plant.unknown_text(1) == "band read zzzzz at cycle 7 (1 X or Z reads)"
    assert plant.unknown_text(2) == ""


def test_step_drives_the_model_with_the_last_resolved_level():
    print("band read X after a resolved cycle: the model keeps band 26")
    plant = bench()
    plant.step()
    plant.dut.band.value = Level("x")
    plant.step()
    assert plant.loop.band == 26
    assert plant.last["band"] is None
    assert "band read x at cycle 1" in plant.unknown_text()


def released(monkeypatch, enable_ps, phase_ps, preset=0, preset_fall=None):
    """The plant's first comparison at the reference edge at 40 ns, with enable risen at enable_ps after 20 ns.

    preset is its level read at 40 ns and preset_fall the time of its fall in ps, if any.
    """
    import plant as plant_module
    monkeypatch.setattr(plant_module, "get_sim_time", lambda unit: 40000)
    plant = bench()
    plant.enabled = 0
    plant.enable_rise = 20000 + enable_ps
    plant.preset_fall = preset_fall
    plant.loop.phase = phase_ps * 1e-12
    plant.release(preset)
    return plant.releases[-1]


def test_release_compares_the_first_fb_edge_after_enable(monkeypatch):
    print("fb 0.2 ns after the reference edge before the comparison: enable on the falling edge compares the next fb edge")
    fb_period = 18 / bench().loop.frequency(bench().loop.ring)
    first = released(monkeypatch, 10000, -19800)
    assert first["compared"] == pytest.approx(-19.8e-9 + fb_period)
    assert first["nearest"] == pytest.approx(first["compared"])

    print("the same fb edge with enable on the rising edge is compared with the next reference edge")
    first = released(monkeypatch, 0, -19800)
    assert first["compared"] == pytest.approx(-19.8e-9)
    assert first["nearest"] == pytest.approx(-19.8e-9 + fb_period)

    print("an fb edge after enable is compared whatever the edge")
    assert released(monkeypatch, 10000, -5000)["compared"] == pytest.approx(-5e-9)


def test_release_without_a_seen_enable_rise_fails(monkeypatch):
    print("enable high with no rise seen in the cycle before: the plant stops")
    import plant as plant_module
    monkeypatch.setattr(plant_module, "get_sim_time", lambda unit: 40000)
    plant = bench()
    plant.enabled = 0
    with pytest.raises(RuntimeError, match="its rise was not seen"):
        plant.release()


def test_release_judges_preset_at_the_first_pulse(monkeypatch):
    print("preset fell on the reference edge before enable: the first pulse reaches the loop")
    first = released(monkeypatch, 10000, -5000, preset_fall=20000)
    assert first["preset_ps"] == -20000 and not first["preset_held"]

    print("preset read high at the compared edge: the first pulse is held")
    first = released(monkeypatch, 10000, -5000, preset=1)
    assert first["preset_held"] and first["preset_ps"] is None

    print("fb early, preset falling after the fb edge: held")
    assert released(monkeypatch, 10000, -5000, preset_fall=36000)["preset_held"]

    print("fb late, preset falling before the reference edge: not held")
    assert not released(monkeypatch, 10000, 3000, preset_fall=36000)["preset_held"]
