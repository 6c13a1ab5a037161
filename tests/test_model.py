"""Loop model tests"""

import json
import math

import numpy as np
import pytest

import model
from model import filter as loopfilter
from model.loop import Loop, pulse_dip, pulse_level, pulse_step, step_response


def linear_loop(**changes):
    """Parameters of a linear loop: one band, f = 900 MHz + 600 MHz/V (V - 0.6), matched pump."""
    points = [0.45, 0.525, 0.6, 0.675, 0.75]
    values = dict(
        corner="test", vdd=1.2, temp=27.0, fref=50e6, vctrl_points=points, temps=[27.0],
        freq=[[[900e6 + 600e6 * (point - 0.6) for point in points]]],
        pump_vctrl=[0.3, 0.9], i_up=[20e-6, 20e-6], i_dn=[20e-6, 20e-6],
        reset_pulse=0.0, divider_delay=0.0, r_filter=10e3, c1=10e-12, c_vctrl=1e-12,
        vtoi_pole=[1e13, 1e13, 1e13], preset_r=1e3, vmid=0.6, trip_lo=0.45, trip_hi=0.75,
    )
    values.update(changes)
    return model.Parameters(**values)


def textbook(params, ratio=18):
    """Pump current that puts the crossover of the third-order loop at the zero times sqrt(b), and the margin there."""
    b = 1 + params.c1 / params.c_vctrl
    zero = 1 / (params.r_filter * params.c1)
    crossing = zero * math.sqrt(b)
    series = params.c1 * params.c_vctrl / (params.c1 + params.c_vctrl)
    gain = 600e6
    current = ratio * crossing ** 2 * (params.c1 + params.c_vctrl) * abs(1 + 1j * crossing * params.r_filter * series) \
        / (gain * abs(1 + 1j * crossing * params.r_filter * params.c1))
    return current, crossing / (2 * math.pi), math.degrees(math.atan((b - 1) / (2 * math.sqrt(b))))


def test_open_loop_matches_textbook_third_order():
    print("open loop against the third-order closed form")
    base = linear_loop(fref=1e15)
    current, bandwidth, phase = textbook(base)
    params = linear_loop(fref=1e15, i_up=[current] * 2, i_dn=[current] * 2)
    found_bandwidth, found_phase = model.openloop.margin(params, 18, 0, 0.6)
    assert found_bandwidth == pytest.approx(bandwidth, rel=1e-3)
    assert found_phase == pytest.approx(phase, abs=0.05)
    assert phase == pytest.approx(56.44, abs=0.01)


def test_open_loop_delay_costs_its_phase():
    print("open loop with the divider and sampling delays")
    current, bandwidth, phase = textbook(linear_loop())
    params = linear_loop(fref=50e6, divider_delay=1e-9, i_up=[current] * 2, i_dn=[current] * 2)
    found_bandwidth, found_phase = model.openloop.margin(params, 18, 0, 0.6)
    lost = math.degrees(2 * math.pi * bandwidth * (1e-9 + 10e-9))
    assert found_bandwidth == pytest.approx(bandwidth, rel=1e-3)
    assert found_phase == pytest.approx(phase - lost, abs=0.05)


def test_open_loop_gain_is_negative_real_far_below_the_zero():
    print("open loop sign")
    gain = model.openloop.loop_gain(linear_loop(fref=1e15), 18, 0, 0.6, np.array([100.0]))
    assert gain[0].real < 0
    assert abs(gain[0].imag) < 1e-3 * abs(gain[0].real)


def test_sampled_step_matches_second_order():
    print("sampled loop against the continuous second-order step")
    natural, damping, ratio, c1 = 2 * math.pi * 200e3, 0.5, 18, 100e-12
    current = natural ** 2 * ratio * c1 / 600e6
    resistor = 2 * damping / (natural * c1)
    params = linear_loop(c1=c1, c_vctrl=0.01e-12, r_filter=resistor, i_up=[current] * 2, i_dn=[current] * 2)
    step = 1e-9
    times, errors = step_response(params, ratio, 0, 0.6, 0.6, 0.0, step, 400)
    t = times - step
    damped = natural * math.sqrt(1 - damping ** 2)
    expected = -step * np.exp(-damping * natural * t) * (np.cos(damped * t) - damping * natural / damped * np.sin(damped * t))
    assert errors[0] == pytest.approx(-step)
    assert np.max(np.abs(errors - expected)) < 0.03 * step
    assert np.max(errors) > 0.1 * step


def test_filter_advance_matches_charge_balance():
    print("filter against a hand-worked charge balance")
    params = linear_loop(r_filter=10e3, c1=10e-12, c_vctrl=1e-12)
    vctrl, vzero = loopfilter.advance(params, 0.5, 0.5, 20e-6, 1e-9)
    vctrl, vzero = loopfilter.advance(params, vctrl, vzero, 0.0, 1e-6)
    # 20 fC shared by 11 pF
    assert vctrl == pytest.approx(0.5 + 20e-15 / 11e-12, abs=1e-9)
    assert vzero == pytest.approx(vctrl, abs=1e-9)

    # One series time constant: 20 uA x 10 kohm x 10/11 across R, times 1 - 1/e
    tau = 10e3 * 10e-12 / 11
    vctrl, vzero = loopfilter.advance(params, 0.5, 0.5, 20e-6, tau)
    assert vctrl - vzero == pytest.approx(20e-6 * 10e3 * 10 / 11 * (1 - math.exp(-1)), rel=1e-9)
    assert 1e-12 * (vctrl - 0.5) + 10e-12 * (vzero - 0.5) == pytest.approx(20e-6 * tau, rel=1e-9)


def test_preset_pulls_both_nodes_to_vmid():
    print("preset towards vmid")
    params = linear_loop(preset_r=2e3, vmid=0.6)
    vctrl, vzero = loopfilter.preset_advance(params, 0.0, 0.0, 1e-9)
    assert 0.1 < vctrl < 0.6 and vzero < 0.01
    vctrl, vzero = loopfilter.preset_advance(params, 0.0, 0.0, 10e-6)
    assert vctrl == pytest.approx(0.6, abs=1e-6) and vzero == pytest.approx(0.6, abs=1e-6)


def test_late_feedback_raises_vctrl_and_counts_one_edge():
    print("sign of the correction and the fb count")
    params = linear_loop(c1=100e-12, r_filter=8e3, reset_pulse=0.4e-9, divider_delay=0.46e-9)
    loop = Loop(params, 18, 0)
    loop.vctrl = loop.vzero = loop.ring = 0.6
    loop.phase = 0.5e-9
    found = loop.cycle()
    assert loop.vzero > 0.6
    assert found["count"] == 1
    loop.phase = -0.5e-9
    loop.vctrl = loop.vzero = loop.ring = 0.6
    loop.cycle()
    assert loop.vzero < 0.6


def test_parameters_round_trip(tmp_path):
    print("parameter file round trip")
    params = linear_loop()
    path = tmp_path / "parameters.json"
    params.to_json(path)
    again = model.Parameters.from_json(path)
    assert again.freq == params.freq and again.c1 == params.c1


def test_missing_parameter_file_fails(tmp_path):
    print("missing parameter file")
    with pytest.raises(FileNotFoundError, match="no file"):
        model.Parameters.from_json(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    print("garbled parameter files")
    path = tmp_path / "parameters.json"
    path.write_text("{ corner: tt")
    with pytest.raises(ValueError, match="not JSON"):
        model.Parameters.from_json(path)

    linear_loop().to_json(path)
    data = json.loads(path.read_text())
    del data["c_vctrl"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="lacks c_vctrl"):
        model.Parameters.from_json(path)

    linear_loop().to_json(path)
    data = json.loads(path.read_text())
    data["freq"] = [[900e6, 1e9]]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="freq"):
        model.Parameters.from_json(path)

    linear_loop().to_json(path)
    data = json.loads(path.read_text())
    data["r_filter"] = "19k"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="r_filter"):
        model.Parameters.from_json(path)


def test_pulse_dip_is_charge_over_the_pulse_capacitance():
    print("pulse dip: dn alone and the edge charge on c_pulse, lowest when up turns on")
    # R at 1 Gohm holds every charge on vctrl to 1e-6 over the pulse
    params = linear_loop(r_filter=1e9, reset_pulse=0.4e-9, c_pulse=0.5e-12, q_edge=2e-15)
    # 20 uA for 0.3 ns and 2 fC of edges on 0.5 pF
    assert pulse_dip(params, 0.6, 0.3e-9) == pytest.approx(16e-3, rel=1e-5)
    assert pulse_dip(linear_loop(r_filter=1e9, reset_pulse=0.4e-9, c_pulse=0.5e-12, q_edge=2e-15, c_vctrl=3e-12),
                     0.6, 0.3e-9) == pytest.approx(16e-3, rel=1e-5)
    # a stronger up current lifts vctrl in the overlap, after the lowest point
    stronger_up = linear_loop(r_filter=1e9, reset_pulse=0.4e-9, c_pulse=0.5e-12, q_edge=2e-15, i_up=[22e-6, 22e-6])
    assert pulse_dip(stronger_up, 0.6, 0.3e-9) == pytest.approx(16e-3, rel=1e-5)
    # 2 uA more down current goes on over the 0.4 ns overlap: (6.6 + 2 + 0.8) fC on 0.5 pF
    stronger_down = linear_loop(r_filter=1e9, reset_pulse=0.4e-9, c_pulse=0.5e-12, q_edge=2e-15, i_dn=[22e-6, 22e-6])
    assert pulse_dip(stronger_down, 0.6, 0.3e-9) == pytest.approx(18.8e-3, rel=1e-5)


def test_pulse_dip_loses_charge_through_r():
    print("pulse dip: the share that leaves through R, with C1 held by its size")
    params = linear_loop(r_filter=19e3, c1=1e-6, reset_pulse=0.4e-9, c_pulse=0.5e-12, q_edge=2e-15,
                         i_dn=[22e-6, 22e-6])
    tau = 19e3 * 0.5e-12
    # vctrl is then one RC: 22 uA for 0.3 ns, a 4 mV step, then 2 uA net for the 0.4 ns overlap
    joined = 22e-6 * 19e3 * (1 - math.exp(-0.3e-9 / tau)) + 4e-3
    ended = joined * math.exp(-0.4e-9 / tau) + 2e-6 * 19e3 * (1 - math.exp(-0.4e-9 / tau))
    assert pulse_dip(params, 0.6, 0.3e-9) == pytest.approx(ended, rel=1e-5)


def test_pulse_dip_needs_its_figures():
    with pytest.raises(ValueError, match="c_pulse or q_edge"):
        pulse_dip(linear_loop(reset_pulse=0.4e-9), 0.6, 0.3e-9)
    with pytest.raises(ValueError, match="q_return"):
        pulse_step(linear_loop(c_pulse=0.5e-12, q_edge=2e-15))
    with pytest.raises(ValueError, match="c_pulse"):
        linear_loop(c_pulse=-0.5e-12)


def test_pulse_step_is_the_returned_charge_over_the_pulse_capacitance():
    print("pulse step back: q_return on c_pulse, whatever c_vctrl")
    assert pulse_step(linear_loop(c_pulse=0.5e-12, q_edge=2e-15, q_return=1.5e-15)) == pytest.approx(3e-3, rel=1e-12)
    assert pulse_step(linear_loop(c_pulse=0.5e-12, q_edge=2e-15, q_return=1.5e-15, c_vctrl=3e-12)) \
        == pytest.approx(3e-3, rel=1e-12)


def test_pulse_level_is_the_pump_charge_over_c_vctrl():
    print("pulse level: the pump's own charge on c_vctrl, the edges and c_pulse left out")
    # 20 uA for 0.3 ns on 1 pF, R at 1 Gohm, and 2 uA more down over the 0.4 ns overlap
    params = linear_loop(r_filter=1e9, reset_pulse=0.4e-9, c_pulse=0.5e-12, q_edge=2e-15, q_return=1.5e-15)
    assert pulse_level(params, 0.6, 0.3e-9, 1.5e-9) == pytest.approx(6e-3, rel=1e-5)
    assert pulse_level(linear_loop(r_filter=1e9, reset_pulse=0.4e-9, c_vctrl=2e-12), 0.6, 0.3e-9, 1.5e-9) \
        == pytest.approx(3e-3, rel=1e-5)
    stronger_down = linear_loop(r_filter=1e9, reset_pulse=0.4e-9, i_dn=[22e-6, 22e-6])
    assert pulse_level(stronger_down, 0.6, 0.3e-9, 1.5e-9) == pytest.approx(7.4e-3, rel=1e-5)

    # With C1 held by its size, vctrl relaxes through R with R c_vctrl once the pump stops
    params = linear_loop(r_filter=19e3, c1=1e-6, reset_pulse=0.4e-9)
    tau = 19e3 * 1e-12
    pumped = 20e-6 * 19e3 * (1 - math.exp(-0.3e-9 / tau))
    assert pulse_level(params, 0.6, 0.3e-9, 1.5e-9) == pytest.approx(pumped * math.exp(-1.2e-9 / tau), rel=1e-5)
    with pytest.raises(ValueError, match="before the reset ends"):
        pulse_level(params, 0.6, 0.3e-9, 0.6e-9)


def test_fb_count_follows_the_frequency_off_lock():
    print("fb count with the loop preset off frequency")
    params = linear_loop(c1=100e-12, r_filter=8e3, preset_r=1e3, vmid=0.6)
    for ratio, expected in ((24, 48), (12, 96)):
        loop = Loop(params, ratio, 0)
        for _ in range(8):
            loop.cycle(preset=1, enable=0)
        counts = [loop.cycle(preset=1, enable=0)["count"] for _ in range(64)]
        assert abs(sum(counts) - expected) <= 1
        assert set(counts) <= ({0, 1} if ratio == 24 else {1, 2})


def bowed_loop():
    """Parameters with seven points of a bowed f(V) at two temperatures."""
    points = [0.3, 0.45, 0.525, 0.6, 0.675, 0.75, 0.825]
    curve = [800e6 + 600e6 * (point - 0.6) - 400e6 * (point - 0.6) ** 2 for point in points]
    return linear_loop(vctrl_points=points, temps=[-40.0, 125.0], freq=[[curve], [[0.97 * value for value in curve]]])


def test_tuning_spline_passes_through_every_point_and_holds_its_ends():
    print("tuning curve: through the measured points, flat outside them")
    params = bowed_loop()
    points = params.vctrl_points
    for row, temp in enumerate(params.temps):
        assert model.frequency(params, 0, points, temp) == pytest.approx(params.freq[row][0], rel=1e-12)
    assert model.frequency(params, 0, [0.1, 1.0], -40.0) == pytest.approx([params.freq[0][0][0], params.freq[0][0][-1]])
    assert model.kvco(params, 0, [0.1, 1.0], -40.0) == pytest.approx([0.0, 0.0])


def test_tuning_spline_follows_a_parabola_exactly():
    print("tuning curve: a parabola through the points is read back with its slope")
    params = bowed_loop()
    volts = np.linspace(0.3, 0.825, 23)
    expected = 800e6 + 600e6 * (volts - 0.6) - 400e6 * (volts - 0.6) ** 2
    assert model.frequency(params, 0, volts, -40.0) == pytest.approx(expected, rel=1e-9)
    assert model.kvco(params, 0, volts, -40.0) == pytest.approx(600e6 - 800e6 * (volts - 0.6), rel=1e-7)
    assert model.lock_vctrl(params, 0, 800e6, -40.0) == pytest.approx(0.6, abs=1e-9)


def test_plant_frequency_is_the_model_curve():
    print("tuning curve: the logic plant's fitted curve against the model's, between table temperatures")
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
    from plant import ModelLoop
    params = bowed_loop()
    loop = ModelLoop(params, 18, 0, 60.0)
    for volts in np.linspace(0.1, 1.0, 37):
        assert loop.frequency(float(volts)) == pytest.approx(model.frequency(params, 0, volts, 60.0), rel=1e-12)


def test_vtoi_rail_is_optional_and_matches_the_poles(tmp_path):
    print("V-to-I rails: absent in older files, one a Vctrl point when present")
    path = tmp_path / "parameters.json"
    linear_loop().to_json(path)
    data = json.loads(path.read_text())
    del data["vtoi_rail"]
    path.write_text(json.dumps(data))
    assert model.Parameters.from_json(path).vtoi_rail == []

    assert linear_loop(vtoi_rail=[0.74, 0.755, 0.771]).vtoi_rail[1] == 0.755
    with pytest.raises(ValueError, match="vtoi_rail"):
        linear_loop(vtoi_rail=[0.76])


def model_bench():
    """bench/model.py as a module, apart from the model package."""
    import importlib.util
    from pathlib import Path
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "bench" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_pulse_fit_recovers_the_pulse_figures():
    print("pulse fit: the figures back from the model's own dips and step at two leads")
    truth = linear_loop(r_filter=19e3, c1=29e-12, reset_pulse=0.43e-9, c_pulse=0.68e-12, q_edge=4.6e-15,
                        q_return=3.4e-15, i_dn=[20.3e-6, 20.4e-6])
    readings = [{"start": start, "lead": lead, "dip": pulse_dip(truth, start, lead), "step": pulse_step(truth)}
                for start, lead in ((0.6, 0.2e-9), (0.598, 0.6e-9))]
    fitted = model_bench().pulse_fit(linear_loop(r_filter=19e3, c1=29e-12, reset_pulse=0.43e-9, i_dn=[20.3e-6, 20.4e-6]),
                                     readings)
    assert fitted.c_pulse == pytest.approx(0.68e-12, rel=1e-4)
    assert fitted.q_edge == pytest.approx(4.6e-15, rel=1e-4)
    assert fitted.q_return == pytest.approx(3.4e-15, rel=1e-4)


def test_edge_deck_places_the_loads_on_vctrl_as_the_core_does():
    print("edge deck: every block and wire on vctrl and on the PFD's and pump's nodes as canlume_core places them")
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent

    def instances(text, kept):
        found = set()
        for line in text.split("\n"):
            words = line.split("$")[0].lower().split()
            if words and words[0][0] == "x" and kept(words):
                found.add(" ".join("0" if word == "vss" else word for word in words))
        return found

    deck = instances(model_bench().EDGE_DECK, lambda words: True)
    core = instances((root / "netlist" / "canlume_core.spice").read_text(),
                     lambda words: words[0] in ("xpfd", "xpump", "xfilter", "xwindow", "xbias")
                     or (words[-2] == "cparasitic" and words[1] not in ("osc", "half", "gated")))
    oscillator = instances((root / "netlist" / "canlume_vco.spice").read_text(), lambda words: words[0] == "xamp")
    assert core and oscillator and core | oscillator <= deck


def test_band_codes_name_the_rows_of_a_partial_table():
    print("tuning table of some bands, read by code")
    points = [0.45, 0.525, 0.6, 0.675, 0.75]
    rows = [[800e6 + 100e6 * row + 600e6 * (point - 0.6) for point in points] for row in range(3)]
    params = linear_loop(freq=[rows], band_codes=[24, 25, 26])
    assert params.codes == [24, 25, 26]
    assert model.frequency(params, 25, 0.6) == pytest.approx(900e6)
    assert model.serving_bands(params, 850e6) == [24, 25]
    assert model.serving_bands(params, 1e9) == [26]
    with pytest.raises(ValueError, match="band 23 is not in the frequency table"):
        model.frequency(params, 23, 0.6)


@pytest.mark.parametrize("codes, message", [([24, 25], "name each of the 3 bands"), ([25, 24, 26], "rising"),
                                            ([24, 25, 26.5], "whole codes")])
def test_band_codes_must_match_the_table(codes, message):
    print(f"band codes {codes} against a table of three bands")
    points = [0.45, 0.525, 0.6, 0.675, 0.75]
    rows = [[800e6 + 100e6 * row + 600e6 * (point - 0.6) for point in points] for row in range(3)]
    with pytest.raises(ValueError, match=message):
        linear_loop(freq=[rows], band_codes=codes)


def test_band_codes_survive_the_round_trip(tmp_path):
    print("band codes written and read back")
    points = [0.45, 0.525, 0.6, 0.675, 0.75]
    params = linear_loop(freq=[[[900e6 + 600e6 * (point - 0.6) for point in points]]], band_codes=[26])
    params.to_json(tmp_path / "parameters.json")
    again = model.Parameters.from_json(tmp_path / "parameters.json")
    assert again.codes == [26] and model.frequency(again, 26, 0.6) == pytest.approx(900e6)


def three_temperatures(missing_at=-40.0, corner=27.0):
    """A linear loop with tables at -40, 27 and 125 C over three bands, band 0 unmeasured at one temperature."""
    points = [0.45, 0.525, 0.6, 0.675, 0.75]
    temps = [-40.0, 27.0, 125.0]
    freq = []
    for temp in temps:
        rows = [[(800e6 + 100e6 * row + 600e6 * (point - 0.6)) * (1 - 1e-3 * (temp - 27)) for point in points]
                for row in range(3)]
        if temp == missing_at:
            rows[0] = [math.nan] * len(points)
        freq.append(rows)
    return linear_loop(temps=temps, temp=corner, freq=freq)


def test_a_band_may_go_unmeasured_away_from_the_corner_temperature():
    print("band 0 unmeasured at -40 C, read at 27 C and between 27 and 125 C")
    params = three_temperatures()
    assert model.frequency(params, 0, 0.6) == pytest.approx(800e6)
    assert model.frequency(params, 0, 0.6, 60.0) == pytest.approx(800e6 * (1 - 33e-3))
    assert model.frequency(params, 1, 0.6, -40.0) == pytest.approx(900e6 * (1 + 67e-3))
    for temp in (-40.0, 0.0):
        with pytest.raises(ValueError, match="band 0 was not measured"):
            model.frequency(params, 0, 0.6, temp)


def test_a_band_must_be_measured_at_the_corner_temperature():
    print("band 0 unmeasured at the corner's own temperature")
    with pytest.raises(ValueError, match="unmeasured at 27 C"):
        three_temperatures(missing_at=27.0)


def test_a_band_is_measured_at_every_point_or_none(tmp_path):
    print("band 0 missing one Vctrl point at -40 C")
    params = three_temperatures()
    freq = [[list(row) for row in table] for table in params.freq]
    freq[0][0] = [1e9] + [math.nan] * 4
    with pytest.raises(ValueError, match="some Vctrl points"):
        linear_loop(temps=params.temps, freq=freq)


def test_unmeasured_bands_survive_the_round_trip(tmp_path):
    print("unmeasured band written as null and read back")
    params = three_temperatures()
    params.to_json(tmp_path / "parameters.json")
    assert "null" in (tmp_path / "parameters.json").read_text()
    again = model.Parameters.from_json(tmp_path / "parameters.json")
    assert model.frequency(again, 0, 0.6) == pytest.approx(800e6)
    with pytest.raises(ValueError, match="band 0 was not measured"):
        model.frequency(again, 0, 0.6, -40.0)


def test_other_temperatures_read_the_serving_bands_and_their_neighbours():
    print("bands read away from 27 C and the corner: those that serve 600 to 900 MHz, three either side")
    points = [0.15, 0.3, 0.45, 0.525, 0.6, 0.675, 0.75, 0.9, 1.05]
    # Band b runs at 400 MHz + 25 MHz b at 0.6 V with 600 MHz/V, so 600 MHz is served by bands 5 to 11 and 900 MHz
    # by bands 17 to 23 over 0.45 to 0.75 V
    freq = [[400e6 + 25e6 * code + 600e6 * (point - 0.6) for point in points] for code in range(32)]
    table = {"points": points, "freq": freq, "temp": 27, "codes": list(range(32))}
    codes = model_bench().reach_bands([table])
    assert codes == list(range(2, 27))
    assert model_bench().reach_bands([table], 0) == list(range(5, 24))


def test_filter_deck_core_keeps_every_load_on_vctrl():
    print("filter deck: canlume_core less the dividers, clock gate and buffer, with their outputs tied down")
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    core = (root / "netlist" / "canlume_core.spice").read_text()

    def instances(text):
        return {line.split("$")[0].strip().lower() for line in text.split("\n") if line.lower().startswith(("x", "r"))}

    kept = instances(model_bench().vctrl_core(core))
    whole = instances(core)
    left = {line for line in whole if line.split()[0] in ("xdiv2", "xdivn", "xgate", "xbuf")}
    assert len(left) == 4
    assert whole - left <= kept
    assert not left & kept
    assert {line.split()[1] for line in kept if line.startswith("rtie_")} == {"half", "fb", "gated", "clk_out"}
    assert ".subckt canlume_core_vctrl " in model_bench().vctrl_core(core)


def test_filter_deck_core_fails_without_a_block_to_leave_out():
    print("filter deck: a core without its clock gate is not the core that the deck was written for")
    from pathlib import Path
    core = (Path(__file__).resolve().parent.parent / "netlist" / "canlume_core.spice").read_text()
    changed = "\n".join(line for line in core.split("\n") if not line.lower().startswith("xgate "))
    with pytest.raises(SystemExit, match="no instance xgate"):
        model_bench().vctrl_core(changed)


def test_fb_edge_at_the_ref_edge_is_counted_once():
    print("fb count: an edge that arrives a few fs before the ref edge, with the ring still moving, counts in one cycle")

    def moving(gap, phase):
        loop = Loop(linear_loop(divider_delay=0.5e-9, vtoi_pole=[10e6] * 3), 18, 0)
        loop.vctrl = loop.vzero = 0.6 + gap
        loop.ring = 0.6
        loop.phase = phase
        return loop

    checked = 0
    for gap in (0.001, -0.002):
        probe = moving(gap, 0.0)
        probe.cycle(enable=0)
        centre = moving(gap, -probe.phase)
        centre.cycle(enable=0)
        start = -probe.phase - centre.phase
        for step in range(-200, 201):
            # Sweep the first cycle's end over 10 fs either side of its ref edge
            loop = moving(gap, start + step * 5e-17)
            loop.cycle(enable=0)
            middle = loop.phase
            count = loop.cycle(enable=0)["count"]
            expected = 1 + int(middle >= 0 and loop.phase <= 0) - int(middle < 0 and loop.phase > 0)
            assert count == expected, f"gap {gap} V, fb {middle * 1e15:+.3f} fs from the ref edge: {count} edges"
            checked += 1
    assert checked == 802
