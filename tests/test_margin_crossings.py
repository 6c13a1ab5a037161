"""Loop margin at the crossings"""

import importlib.util
import json
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def crossings_bench():
    spec = importlib.util.spec_from_file_location("margin_crossings", ROOT / "bench" / "margin_crossings.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def entry(margin, low=1.8, high=2.3):
    return {"bw_min_mhz": low, "bw_max_mhz": high, "pm_min_deg": margin, "pm_where": [600, 26, 0.45], "cases": 30,
            "icp_ua": 19.6, "r_kohm": 20.7, "c1_pf": 31.9, "c_vctrl_pf": 1.016, "vtoi_pole_mhz": [15.8, 18.8, 20.0],
            "divider_delay_ps": 519}


def write(tmp_path, bench, temps):
    results = tmp_path / "results.json"
    results.write_text(json.dumps({"commit": "abc1234", "changed": [], "started": "now", "wall_s": 1, "workers": 1,
                                   "pump": "extracted",
                                   "groups": [{"process": "ss", "vdd": 1.26, "temps": temps, "cpu_s": 2, "wall_s": 1}]}))
    bench.RESULTS, bench.DOC = results, tmp_path / "page.md"


def test_report_lists_each_missed_limit(tmp_path):
    print("margin page: a margin under 50 deg, a bandwidth over 4 MHz and a NaN each fail their crossing")
    bench = crossings_bench()
    write(tmp_path, bench, {"-40": entry(47.89), "27": entry(50.2), "125": entry(52.0, high=4.1)})
    assert bench.report() == 2
    page = bench.DOC.read_text()
    assert "ss, wcs at 1.26 V and -40 C: pm_min_deg 47.890" in page
    assert "ss, wcs at 1.26 V and 125 C: bw_max_mhz 4.100" in page
    assert page.count("**fail**") == 2
    write(tmp_path, bench, {"27": entry(math.nan)})
    assert bench.report() == 1


def test_report_passes_crossings_inside_the_limits_in_any_order(tmp_path):
    print("margin page: every crossing inside the limits, given hot first")
    bench = crossings_bench()
    write(tmp_path, bench, {"125": entry(53.0), "-40": entry(50.0, low=1.0, high=4.0)})
    assert bench.report() == 0
    page = bench.DOC.read_text()
    assert "Every crossing met" in page
    assert page.index("| ss, wcs | 1.26 | -40 |") < page.index("| ss, wcs | 1.26 | 125 |")


def test_report_fails_without_results(tmp_path):
    print("margin page: no saved results")
    bench = crossings_bench()
    bench.RESULTS, bench.DOC = tmp_path / "missing.json", tmp_path / "page.md"
    with pytest.raises(FileNotFoundError):
        bench.report()
    assert not bench.DOC.exists()


def test_setting_moves_supply_and_temperature_off_the_corner(tmp_path):
    print("setting: ss models at 1.26 V and -40 C")
    bench = crossings_bench()
    setting = bench.Setting("margin", "ss", tmp_path, vdd=1.26, temp=-40)
    assert setting.vdd == 1.26 and setting.temp == -40
    assert ".temp -40" in setting.header and ".param vdd=1.26" in setting.header
    assert "mos_ss" in setting.header and "res_wcs" in setting.header
    plain = bench.Setting("margin", "ss", tmp_path / "corner")
    assert plain.vdd == 1.14 and plain.temp == 125 and ".temp 125" in plain.header
