"""Loop model rails and measured span"""

import model
from model.loop import Loop


def linear_loop(lock=0.6, **changes):
    """One band with f = 900 MHz + 600 MHz/V (V - lock), a matched pump and an instant V-to-I."""
    points = [0.45, 0.525, 0.6, 0.675, 0.75]
    values = dict(
        corner="test", vdd=1.2, temp=27.0, fref=50e6, vctrl_points=points, temps=[27.0],
        freq=[[[900e6 + 600e6 * (point - lock) for point in points]]],
        pump_vctrl=[0.3, 0.9], i_up=[20e-6, 20e-6], i_dn=[20e-6, 20e-6],
        reset_pulse=0.4e-9, divider_delay=0.46e-9, r_filter=10e3, c1=10e-12, c_vctrl=1e-12,
        vtoi_pole=[1e13, 1e13, 1e13], preset_r=1e3, vmid=0.6, trip_lo=0.45, trip_hi=0.75,
    )
    values.update(changes)
    return model.Parameters(**values)


def run(loop, cycles, **pins):
    for _ in range(cycles):
        loop.cycle(**pins)


def test_vctrl_stops_at_the_supply_rail():
    print("rate out of reach above: vctrl held at vdd")
    params = linear_loop()
    loop = Loop(params, 30, 0)
    highest = 0.0
    for _ in range(400):
        loop.cycle()
        highest = max(highest, loop.vctrl, loop.vzero, loop.ring)
    assert highest <= params.vdd
    assert loop.vctrl == params.vdd
    assert params.vdd - 0.01 < loop.vzero <= params.vdd


def test_vctrl_stops_at_ground():
    print("rate out of reach below: vctrl held at 0 V")
    params = linear_loop()
    loop = Loop(params, 6, 0)
    lowest = 1.0
    for _ in range(400):
        loop.cycle()
        lowest = min(lowest, loop.vctrl, loop.vzero, loop.ring)
    assert lowest >= 0.0
    assert loop.vctrl == 0.0
    assert 0.0 <= loop.vzero < 0.01


def test_locked_loop_inside_the_tables_counts_nothing():
    print("lock at 0.6 V: no cycle outside")
    loop = Loop(linear_loop(), 18, 0)
    run(loop, 200)
    assert abs(loop.vctrl - 0.6) < 0.01
    assert loop.outside_cycles == 0


def test_cycles_at_a_rail_are_counted():
    print("rate out of reach: every cycle past the tables counted")
    loop = Loop(linear_loop(), 30, 0)
    inside = 0
    for _ in range(400):
        loop.cycle()
        inside += 0.45 <= loop.vctrl <= 0.75
    assert loop.outside_cycles >= 400 - inside - 1
    assert loop.outside_cycles > 350


def test_cycles_without_the_pfd_are_not_counted():
    print("preset, pd and a disabled PFD: nothing counted")
    params = linear_loop()
    for pins in (dict(preset=1, enable=0), dict(preset=1, enable=1), dict(pd=1, enable=1), dict(enable=0)):
        loop = Loop(params, 18, 0)
        loop.vctrl = loop.vzero = loop.ring = 0.2
        run(loop, 20, **pins)
        assert loop.outside_cycles == 0, pins


def test_span_is_the_narrower_of_the_two_tables():
    print("lock at 0.48 V: inside the tuning table, below the pump table")
    narrow = linear_loop(lock=0.48, pump_vctrl=[0.5, 0.9])
    assert Loop(narrow, 18, 0).measured_span() == (0.5, 0.75)
    assert Loop(linear_loop(pump_vctrl=[0.3, 0.7]), 18, 0).measured_span() == (0.45, 0.7)
    for params, expected in ((narrow, 100), (linear_loop(lock=0.48), 0)):
        loop = Loop(params, 18, 0)
        loop.vctrl = loop.vzero = loop.ring = 0.48
        run(loop, 100)
        assert abs(loop.vctrl - 0.48) < 0.01
        assert loop.outside_cycles == expected


def test_ring_input_outside_the_table_is_counted():
    print("vctrl inside, the ring's input still on its way from 0.3 V")
    params = linear_loop(vtoi_pole=[1e6, 1e6, 1e6])
    loop = Loop(params, 18, 0)
    loop.ring = 0.3
    loop.cycle()
    assert 0.45 <= loop.vctrl <= 0.75
    assert loop.ring < 0.45
    assert loop.outside_cycles == 1
