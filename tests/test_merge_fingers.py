# Parallel finger merge

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parents[1] / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)


def fields(line):
    parts = line.split()
    return parts[1:6], dict(part.split("=", 1) for part in parts[6:])


def test_fingers_drawn_either_way_round_join_with_their_areas_summed():
    lines = [
        ".subckt pair d g s b",
        "X0 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0",
        "X1 s g d b sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=1u pre_layout=0",
        "C0 d s 1f",
        ".ends",
    ]
    merged = merge_fingers.merge(lines)
    devices = [line for line in merged if "sg13_lv_" in line]
    assert len(devices) == 1
    nets, params = fields(devices[0])
    assert nets == ["d", "g", "s", "b", "sg13_lv_nmos"]
    assert float(params["w"]) == pytest.approx(4e-6)
    assert params["ng"] == "2"
    assert float(params["ad"]) == pytest.approx(2e-12)
    assert float(params["as"]) == pytest.approx(5e-12)
    assert float(params["pd"]) == pytest.approx(8e-6)
    assert float(params["ps"]) == pytest.approx(14e-6)
    assert params["pre_layout"] == "0"
    assert "C0 d s 1f" in merged


def test_fingers_on_other_nets_or_lengths_stay_apart():
    lines = [
        "X0 d g s b sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",
        "X1 d g s b sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=2u",
        "X2 d h s b sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",
    ]
    assert sum("sg13_lv_" in line for line in merge_fingers.merge(lines)) == 3
