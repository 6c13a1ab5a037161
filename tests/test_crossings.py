"""Crossings verdict tests"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import crossings  # noqa: E402

LOG = """
gain_db             =  6.536803e+01
vmid_v              =  5.995797e-01 from=  8.800000e-05 to=  9.900100e-05
fin_mhz = 1.66E+09
broken = nan
note = see the log
"""

SERVO = """
ugf                 =  3.529571e+06
vctrl = 0.40
servo_pm_deg = 8.0587960000e+01
vctrl = 0.82
servo_pm_deg = 5.5000000000e+01
"""


def ok(found):
    return {"status": "ok", "error": "", "figures": found}


def test_figures_reads_prints_and_measures():
    print("reading a log with print, meas and echo lines")
    found = crossings.figures(LOG)
    assert found["gain_db"] == pytest.approx(65.36803)
    assert found["vmid_v"] == pytest.approx(0.5995797)
    assert found["fin_mhz"] == pytest.approx(1.66e9)
    assert "broken" not in found and "note" not in found


def test_figures_keys_points_after_markers():
    print("reading a log with one section a Vctrl point")
    found = crossings.figures(SERVO, r"^(vctrl) = (\S+)$")
    assert found["servo_pm_deg@vctrl 0.40"] == pytest.approx(80.58796)
    assert found["servo_pm_deg@vctrl 0.82"] == pytest.approx(55.0)
    assert "vctrl" not in found


@pytest.mark.parametrize("order", [1, -1])
def test_judge_picks_the_worst_in_either_order(order):
    print(f"judging two points in order {order}")
    found = [("vctrl 0.40", 80.0), ("vctrl 0.82", 55.0)][::order]
    passed, worst = crossings.judge(found, 60, None)
    assert not passed
    assert worst == ("vctrl 0.82", 55.0)
    passed, worst = crossings.judge(found, 50, None)
    assert passed and worst[1] == 55.0


@pytest.mark.parametrize("order", [1, -1])
def test_judge_upper_limit_in_either_order(order):
    print(f"judging against an upper limit in order {order}")
    found = [("", 0.5), ("", 3.5)][::order]
    passed, worst = crossings.judge(found, None, 3)
    assert not passed and worst[1] == 3.5


def test_judge_fails_missing_and_nan():
    print("judging a figure that was never printed, and a nan")
    assert crossings.judge([], 0, 1) == (False, None)
    passed, _ = crossings.judge([("", math.nan)], 0, 1)
    assert not passed


def test_judge_exact_flag():
    print("judging a flag that must be exactly 1")
    assert crossings.judge([("", 1.0)], 1, 1)[0]
    assert not crossings.judge([("", 0.0)], 1, 1)[0]


def test_verdict_fails_a_bench_that_did_not_finish():
    print("building verdicts with one bench failed and one figure missing")
    results = {
        "bias/cold_slow": {"status": "failed", "error": "RuntimeError: ngspice failed", "figures": {}},
        "outbuf/cold_slow": ok({"rise_ps": 90.0, "fall_ps": 84.0}),
    }
    rows = {row["block"]: row for row in crossings.verdicts(results, ["cold_slow"])}
    assert any("did not finish" in failure for failure in rows["canlume_bias"]["failures"])
    assert rows["canlume_outbuf"]["failures"] == ["duty_pct not printed"]


def test_verdict_passes_in_limits_and_tracks_the_supply():
    print("building window verdicts at 1.14 V")
    vdd = crossings.vdd_of("cold_slow")
    assert vdd == pytest.approx(1.14)
    good = {"hi_rise_v": 0.625 * vdd + 0.01, "hi_fall_v": 0.625 * vdd - 0.01,
            "lo_rise_v": 0.375 * vdd - 0.01, "lo_fall_v": 0.375 * vdd + 0.01}
    rows = {row["block"]: row for row in crossings.verdicts({"window/cold_slow": ok(good)}, ["cold_slow"])}
    assert rows["canlume_window"]["failures"] == []

    # a trip 30 mV off its tap fails
    bad = good | {"lo_rise_v": 0.375 * vdd - 0.03}
    rows = {row["block"]: row for row in crossings.verdicts({"window/cold_slow": ok(bad)}, ["cold_slow"])}
    assert len(rows["canlume_window"]["failures"]) == 1
    assert rows["canlume_window"]["failures"][0].startswith("lo_rise_v")


def test_setting_of_each_crossing():
    print("checking the model sections of the crossings")
    assert crossings.setting("cold_slow") | {} == {"process": "ss", "vdd": 1.14, "temp": -40, "res": "typ", "cap": "typ", "hbt": "wcs"}
    assert crossings.setting("hot_fast_low")["vdd"] == pytest.approx(1.14)
    assert crossings.setting("hot_fast_low")["temp"] == 125
    assert crossings.setting("fast_wcs")["res"] == "wcs" and crossings.setting("fast_wcs")["process"] == "ff"
    assert crossings.setting("slow_bcs")["cap"] == "bcs" and crossings.setting("slow_bcs")["process"] == "ss"


def test_header_overrides_only_what_is_given(tmp_path, monkeypatch):
    print("writing headers with and without model overrides")
    (tmp_path / crossings.rundeck.MODELS).mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    plain = crossings.rundeck.header("ff")
    assert "res_bcs" in plain and "cap_bcs" in plain and "mos_ff" in plain and ".param vdd=1.26" in plain
    assert crossings.rundeck.header("ff", None, None) == plain
    crossed = crossings.rundeck.header("ff", res="wcs", cap="wcs")
    assert "res_wcs" in crossed and "cap_wcs" in crossed and "hbt_bcs" in crossed and "mos_ff" in crossed
    hot = crossings.rundeck.header("ff", 1.14, 125, process="ss")
    assert "mos_ss" in hot and "dio_ss" in hot and ".temp 125" in hot and ".param vdd=1.14" in hot
