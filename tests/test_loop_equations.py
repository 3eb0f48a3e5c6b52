import math

import pytest

from model import loop

R = 13e3
C1 = 40e-12
C2 = 2e-12
KVCO = 300e6
N = 19


def second_order(icp, fref=math.inf, c2=C2):
    return lambda s: loop.open_loop(s, icp, KVCO, N, R, C1, c2, fref)


def test_impedance_is_r_in_series_with_c1_and_c2_in_shunt():
    s = 2j * math.pi * 1e6
    series = R + 1 / (s * C1)
    expected = 1 / (1 / series + s * C2)
    assert loop.filter_impedance(s, R, C1, C2) == pytest.approx(expected, rel=1e-12)


def test_crossover_at_the_zero_gives_45_degrees():
    # without C2 or delay, L = Icp Kvco (1 + s R C1) / (N C1 s^2); at w = 1/(R C1)
    # |L| = Icp Kvco sqrt(2) / (N C1 w^2), so this Icp puts the crossover there
    zero = 1 / (R * C1)
    icp = N * C1 * zero**2 / (math.sqrt(2) * KVCO)
    margin, frequency = loop.phase_margin(second_order(icp, c2=0.0))
    assert frequency == pytest.approx(zero / (2 * math.pi), rel=1e-6)
    assert margin == pytest.approx(45.0, abs=1e-4)


def test_crossover_between_zero_and_pole():
    # at w = sqrt(wz wp) the zero and pole terms give |L| = Icp Kvco x / (N w^2 (C1 + C2))
    # with x = sqrt(wp / wz), and the margin is atan(x) - atan(1/x)
    zero = 1 / (R * C1)
    pole = (C1 + C2) / (R * C1 * C2)
    omega = math.sqrt(zero * pole)
    x = math.sqrt(pole / zero)
    icp = N * omega**2 * (C1 + C2) / (KVCO * x)
    margin, frequency = loop.phase_margin(second_order(icp))
    assert frequency == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert margin == pytest.approx(math.degrees(math.atan(x) - math.atan(1 / x)), abs=1e-4)


def test_sampling_delay_takes_half_a_reference_period_of_phase():
    zero = 1 / (R * C1)
    icp = N * C1 * zero**2 / (math.sqrt(2) * KVCO)
    margin, frequency = loop.phase_margin(second_order(icp, fref=50e6, c2=0.0))
    lag = math.degrees(2 * math.pi * frequency / 50e6 / 2)
    assert frequency == pytest.approx(zero / (2 * math.pi), rel=1e-6)
    assert margin == pytest.approx(45.0 - lag, abs=1e-4)


def test_first_order_bandwidth():
    gain = 2 * math.pi * 1.7e6
    assert loop.bandwidth(lambda s: gain / s) == pytest.approx(1.7e6, rel=1e-6)


def test_first_order_from_the_loop_equation():
    # a huge C1 and no C2 leave Z = R, so L = Icp R Kvco / (N s)
    icp = 35e-6
    expected = icp * R * KVCO / N / (2 * math.pi)

    def first_order(s):
        return loop.open_loop(s, icp, KVCO, N, R, 1.0, 0.0, math.inf)

    assert loop.bandwidth(first_order) == pytest.approx(expected, rel=1e-4)


def test_twice_the_pump_current_raises_the_crossover():
    _, low = loop.phase_margin(second_order(35e-6, fref=50e6))
    _, high = loop.phase_margin(second_order(70e-6, fref=50e6))
    assert 1.4 < high / low < 2.2
    assert loop.bandwidth(second_order(70e-6, fref=50e6)) > loop.bandwidth(second_order(35e-6, fref=50e6))


def test_plan_values_give_the_plan_figures():
    # 35 uA, kappa 0.35 per volt at 950 MHz: crossover 1.2 MHz, 61 degrees, 2.0 MHz
    def plan(s):
        return loop.open_loop(s, 35e-6, 0.35 * 950e6, 19, R, C1, C2, 50e6)

    margin, frequency = loop.phase_margin(plan)
    assert frequency == pytest.approx(1.22e6, rel=0.02)
    assert margin == pytest.approx(61, abs=1)
    assert loop.bandwidth(plan) == pytest.approx(2.0e6, rel=0.03)


def test_a_loop_without_gain_fails():
    with pytest.raises(loop.LoopError):
        loop.phase_margin(lambda s: 1e-6 / s)
    with pytest.raises(loop.LoopError):
        loop.bandwidth(lambda s: 1e-6 / s)


def params_with(table):
    return {
        "fref_hz": 50e6,
        "cp_vctrl_v": [0.2, 0.45, 0.675, 0.9, 1.125, 1.35, 1.6],
        "cp_up_a": [30e-6, 34e-6, 35e-6, 36e-6, 37e-6, 38e-6, 30e-6],
        "cp_dn_a": [30e-6, 36e-6, 37e-6, 38e-6, 39e-6, 40e-6, 30e-6],
        "window_bottom_v": 0.45,
        "window_top_v": 1.35,
        "ring_vctrl_v": [0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35],
        "ring_band_hz": table,
        "filter_r_ohm": R,
        "filter_c1_f": C1,
        "filter_c2_f": C2,
    }


def test_lock_point_vctrl_slope_and_pump_current():
    # one band rising 50 MHz a step: 950 MHz lies half way up the fourth segment
    band = [800e6, 850e6, 900e6, 925e6, 975e6, 1000e6, 1050e6]
    table = {0: [100e6 + 10e6 * k for k in range(7)], 1: band}
    points = loop.lock_points(params_with(table), moduli=[19])
    assert len(points) == 1
    point = points[0]
    assert point["band"] == 1
    assert point["vctrl"] == pytest.approx(0.975, abs=1e-12)
    assert point["kvco"] == pytest.approx(50e6 / 0.15, rel=1e-12)
    # up 36.333 uA and down 38.333 uA at 0.975 V
    assert point["icp"] == pytest.approx(37.333e-6, rel=1e-4)


def test_every_band_that_reaches_the_target_is_a_lock_point():
    table = {band: [700e6 * 1.1**band * (1 + 0.05 * k) for k in range(7)] for band in range(3)}
    points = loop.lock_points(params_with(table), moduli=[16])
    assert sorted(point["band"] for point in points) == [0, 1]


def test_no_band_at_some_n_fails():
    table = {0: [500e6 + 10e6 * k for k in range(7)]}
    with pytest.raises(loop.LoopError):
        loop.lock_points(params_with(table), moduli=[19])


def test_a_falling_table_fails():
    table = {0: [1000e6 - 10e6 * k for k in range(7)]}
    with pytest.raises(loop.LoopError):
        loop.lock_points(params_with(table), moduli=[19])


def test_worst_is_picked_in_both_orders():
    steep = {"phase_margin_deg": 52.0, "bandwidth_hz": 2.4e6, "band": 7}
    gentle = {"phase_margin_deg": 63.0, "bandwidth_hz": 1.6e6, "band": 0}
    for results in ([steep, gentle], [gentle, steep]):
        picked = loop.worst(results)
        assert picked["margin"] is steep
        assert picked["widest"] is steep
        assert picked["narrowest"] is gentle


def test_loop_figures_over_bands_differ_in_kvco():
    # band 1's gain is twice band 0's at the same target, so its bandwidth is the largest
    table = {0: [850e6 + 25e6 * k for k in range(7)], 1: [800e6 + 50e6 * k for k in range(7)]}
    picked, results = loop.loop_figures(params_with(table), moduli=[19])
    assert len(results) == 2
    assert picked["widest"]["band"] == 1
    assert picked["narrowest"]["band"] == 0
    assert picked["margin"]["phase_margin_deg"] == min(r["phase_margin_deg"] for r in results)
