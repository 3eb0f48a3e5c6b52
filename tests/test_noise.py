import math
from pathlib import Path

import numpy as np
import pytest

from noise import NoiseError, budget, devices, edges, isf, netlist, pump, ring, spectra

CASES = Path(__file__).parent / "cases"


def loop_params():
    return {"filter_r_ohm": 13e3, "filter_c1_f": 40e-12, "filter_c2_f": 2e-12, "fref_hz": 50e6,
            "pfd_reset_s": 400e-12, "temp_c": 27.0}


def lock_point(n=19, band=3, vctrl=0.83, kvco=350e6, icp=35e-6):
    return {"n": n, "band": band, "vctrl": vctrl, "kvco": kvco, "icp": icp}


# ---------------------------------------------------------------- ring stages

def test_constant_isf_with_white_noise_is_a_random_walk():
    # dx/dt = h i with white i: S_y = h^2 S_i, S_x = S_y / (2 pi f)^2
    h = np.full(16, 800.0)
    white = np.full((16, 3), 1e-22)
    sy = budget.stage_white(h, white, stages=1)
    assert sy == pytest.approx([6.4e-17] * 3, rel=1e-12)
    assert budget.stage_white(h, white) == pytest.approx(3 * sy, rel=1e-12)
    frequency = np.array([1e4, 1e5, 1e6])
    assert budget.timing_from_fractional(sy, frequency) == pytest.approx(6.4e-17 / (2 * math.pi * frequency) ** 2)


def test_a_factor_of_two_in_isf_or_noise_is_seen():
    h = np.full(8, 500.0)
    white = np.full((8, 1), 2e-22)
    base = budget.stage_white(h, white)[0]
    assert budget.stage_white(2 * h, white)[0] == pytest.approx(4 * base)
    assert budget.stage_white(h, 2 * white)[0] == pytest.approx(2 * base)
    flicker = {"m1": np.full((8, 1), 1e-20)}
    base = budget.stage_flicker(h, flicker)["m1"][0]
    assert budget.stage_flicker(2 * h, flicker)["m1"][0] == pytest.approx(4 * base)
    assert budget.stage_flicker(h, {"m1": 2 * flicker["m1"]})["m1"][0] == pytest.approx(2 * base)


def test_white_noise_is_weighted_where_the_isf_is_large():
    phases = np.arange(4) / 4
    h = np.array([1000.0, 0.0, -1000.0, 0.0])
    white = np.array([[4e-22], [1e-22], [0.0], [1e-22]])
    # only the first point has both: mean of h^2 S = 1e6 * 4e-22 / 4
    assert budget.stage_white(h, white, stages=1)[0] == pytest.approx(1e-16)
    assert len(phases) == len(h)


def test_a_sinusoidal_isf_does_not_upconvert_flicker():
    phases = np.arange(24) / 24
    h = 900.0 * np.sin(2 * math.pi * phases)
    flicker = {"m1": np.full((24, 2), 1e-18)}
    assert budget.stage_flicker(h, flicker)["m1"] == pytest.approx([0.0, 0.0], abs=1e-30)
    # a constant part of the ISF does: (mean h sqrt(S))^2
    shifted = h + 100.0
    assert budget.stage_flicker(shifted, flicker, stages=1)["m1"] == pytest.approx([1e4 * 1e-18] * 2)


def test_flicker_follows_the_bias_over_the_cycle():
    # h = cos, sqrt(S) = 1 + cos: the mean of the product is 1/2
    phases = np.arange(64) / 64
    h = np.cos(2 * math.pi * phases)
    density = ((1 + np.cos(2 * math.pi * phases)) ** 2)[:, None]
    assert budget.stage_flicker(h, {"m1": density}, stages=1)["m1"][0] == pytest.approx(0.25)


def test_isf_and_noise_points_must_agree():
    with pytest.raises(NoiseError):
        budget.stage_white(np.ones(8), np.ones((6, 3)))
    with pytest.raises(NoiseError):
        budget.stage_flicker(np.ones(8), {"m1": np.ones((6, 3))})


def test_isf_is_scaled_with_the_ring_frequency():
    phases = np.arange(10) / 10
    low = {"frequency": 600e6, "phases": phases, "h": np.sin(2 * math.pi * phases) * 1000.0}
    high = {"frequency": 900e6, "phases": phases, "h": np.sin(2 * math.pi * phases) * 1000.0 * 600 / 900 * 0.8}
    grid = np.array([0.2])
    peak = 1000.0 * math.sin(0.4 * math.pi)
    assert budget.isf_at(600e6, [high, low], grid)[0] == pytest.approx(peak)
    assert budget.isf_at(900e6, [low, high], grid)[0] == pytest.approx(peak * 600 / 900 * 0.8)
    # half way in h f0, then divided by f0
    assert budget.isf_at(750e6, [low, high], grid)[0] == pytest.approx(peak * 0.9 * 600e6 / 750e6)


# ---------------------------------------------------------------- conversions and integration

def test_phase_noise_of_a_known_timing_density():
    # L = (2 pi f0)^2 S_x / 2 = 1e-10 at 1 GHz
    sx = 2e-10 / (2 * math.pi * 1e9) ** 2
    assert budget.phase_noise_dbc(sx, 1e9) == pytest.approx(-100.0)
    assert budget.phase_noise_dbc(2 * sx, 1e9) == pytest.approx(-100.0 + 10 * math.log10(2))


def test_a_random_walk_integrates_to_its_closed_form():
    sy = 1e-16
    span = budget.grid(1e4, 2e7)
    sx = budget.timing_from_fractional(np.full_like(span, sy), span)
    expected = math.sqrt(sy / (4 * math.pi ** 2) * (1 / 1e4 - 1 / 2e7))
    assert budget.integrate(span, sx) == pytest.approx(expected, rel=1e-3)
    assert budget.cumulative(span, sx)[-1] == pytest.approx(budget.integrate(span, sx), rel=1e-9)


def test_log_resampling_keeps_power_laws_and_refuses_to_extrapolate():
    frequency = np.logspace(3, 9, 61)
    density = 1e-20 / frequency ** 3
    span = budget.grid()
    assert budget.log_resample(frequency, density, span) == pytest.approx(1e-20 / span ** 3, rel=1e-9)
    with pytest.raises(NoiseError):
        budget.log_resample(frequency[20:], density[20:], span)


def test_sampled_edges_hold_their_variance_below_half_the_rate():
    span = np.linspace(1.0, 50e6, 5001)
    density = budget.sampled_edges(1e-12, 100e6, span)
    assert density[0] == pytest.approx(2e-24 / 100e6)
    assert budget.integrate(span, density) == pytest.approx(1e-12, rel=1e-3)
    assert budget.sampled_edges(1e-12, 100e6, np.array([60e6]))[0] == 0.0


def test_pump_noise_is_gated_by_its_duty():
    white, flicker = np.array([4e-24]), np.array([9e-22])
    scale = (35e-6 * 50e6) ** 2
    assert pump.pump_timing(white, flicker, 0.02, 35e-6, 50e6)[0] == pytest.approx(
        (0.02 * 4e-24 + 0.0004 * 9e-22) / scale)
    assert pump.pump_timing(white, 0 * flicker, 0.04, 35e-6, 50e6)[0] == pytest.approx(
        2 * pump.pump_timing(white, 0 * flicker, 0.02, 35e-6, 50e6)[0])
    assert pump.pump_timing(0 * white, flicker, 0.04, 35e-6, 50e6)[0] == pytest.approx(
        4 * pump.pump_timing(0 * white, flicker, 0.02, 35e-6, 50e6)[0])
    with pytest.raises(NoiseError):
        pump.pump_timing(white, flicker, 1.2, 35e-6, 50e6)


def test_filter_resistor_reads_4kt_over_r_above_its_zero():
    kt = 1.380649e-23 * 300.15
    scale = (35e-6 * 50e6) ** 2
    high = pump.resistor_timing([1e9], 13e3, 40e-12, 27.0, 35e-6, 50e6)[0]
    assert high * scale == pytest.approx(4 * kt / 13e3, rel=1e-3)
    low = pump.resistor_timing([1e3, 2e3], 13e3, 40e-12, 27.0, 35e-6, 50e6)
    assert low[1] / low[0] == pytest.approx(4, rel=1e-3)


# ---------------------------------------------------------------- loop

def test_loop_shaping_limits():
    params = loop_params()
    low_ring, low_reference = budget.transfers(lock_point(), params, [1e3])
    high_ring, high_reference = budget.transfers(lock_point(), params, [1e9])
    assert low_ring[0] < 1e-4
    assert low_reference[0] == pytest.approx(1, rel=1e-3)
    assert high_ring[0] == pytest.approx(1, rel=1e-3)
    assert high_reference[0] < 1e-4


def test_output_noise_shapes_each_side():
    params = loop_params()
    span = np.array([1e3, 1e9])
    ones = np.ones(2)
    shaped = budget.output_noise(lock_point(), params, {"ring": ones}, {"pump": ones}, {"buffers": 2 * ones}, span)
    assert shaped["ring"][0] < 1e-4 and shaped["ring"][1] == pytest.approx(1, rel=1e-3)
    assert shaped["pump"][0] == pytest.approx(1, rel=1e-3) and shaped["pump"][1] < 1e-4
    assert list(shaped["buffers"]) == [2, 2]


def test_worst_lock_point_in_either_order():
    first = {"point": lock_point(n=12), "jitter": 90e-12}
    second = {"point": lock_point(n=19), "jitter": 110e-12}
    assert budget.worst([first, second]) is second
    assert budget.worst([second, first]) is second
    with pytest.raises(NoiseError):
        budget.worst([])


def test_jitter_by_source_adds_in_power():
    span = np.linspace(0, 1, 11)
    parts, total = budget.jitter_by_source(span, {"a": np.full(11, 9.0), "b": np.full(11, 16.0)})
    assert parts == pytest.approx({"a": 3.0, "b": 4.0})
    assert total == pytest.approx(5.0)


def test_bracket_measures_each_band_s_ends():
    points = [lock_point(n=12, band=0, vctrl=0.9), lock_point(n=14, band=1, vctrl=0.8),
              lock_point(n=15, band=1, vctrl=1.0), lock_point(n=13, band=1, vctrl=0.6)]
    measured, interpolated = budget.bracket(points)
    assert [(p["band"], p["vctrl"]) for p in measured] == [(0, 0.9), (1, 0.6), (1, 1.0)]
    assert interpolated == [points[1]]


def test_interpolation_is_log_linear_in_vctrl():
    frequency = np.array([1e3, 1e6])
    low = {"point": lock_point(band=1, vctrl=0.6), "frequency": frequency, "sources": {"s": np.array([1e-16, 1e-18])}}
    high = {"point": lock_point(band=1, vctrl=1.0), "frequency": frequency, "sources": {"s": np.array([4e-16, 1e-20])}}
    middle = budget.interpolate_sources(lock_point(band=1, vctrl=0.8), [high, low])
    assert middle["s"] == pytest.approx([2e-16, 1e-19])
    with pytest.raises(NoiseError):
        budget.interpolate_sources(lock_point(band=1, vctrl=1.2), [low, high])
    with pytest.raises(NoiseError):
        budget.interpolate_sources(lock_point(band=2, vctrl=0.8), [low, high])


# ---------------------------------------------------------------- impulse sensitivity

def synthetic_edges(times, period, charge, h, count):
    """Six edge sequences of a ring whose later edges move by h(phase) charge at each kick.

    The phase counts from x1's rising edges as the kicks before have left them.
    """
    shifts, moved = [], 0.0
    for kick in times:
        shifts.append(h(((kick - moved) / period) % 1.0) * charge)
        moved += shifts[-1]
    sequences = {}
    for index, key in enumerate(ring.EDGES):
        edges_here = (np.arange(count) + index / 6) * period
        for kick, shift in zip(times, shifts):
            edges_here = np.where(edges_here > kick, edges_here + shift, edges_here)
        sequences[key] = edges_here
    return sequences


def test_kicks_give_back_a_known_isf():
    period, charge = 1.2e-9, 4e-15
    times = isf.kick_times(period, kicks=12, start=6e-9)

    def h(phase):
        return 1000.0 + 600.0 * math.sin(2 * math.pi * phase)

    sequences = synthetic_edges(times, period, charge, h, 90)
    phases, measured, spread = isf.kick_response(sequences, times, period, charge)
    assert len(phases) == 12 and np.all(np.diff(phases) > 0)
    assert measured == pytest.approx([h(phase) for phase in phases], rel=1e-6)
    assert np.max(spread) < 1e-3
    # a kick read with twice the charge gives half the sensitivity
    assert isf.kick_response(sequences, times, period, 2 * charge)[1] == pytest.approx(measured / 2)


def test_later_edges_give_a_positive_isf():
    period, charge = 1e-9, 2e-15
    times = isf.kick_times(period, kicks=4, start=5e-9)
    late = isf.kick_response(synthetic_edges(times, period, charge, lambda phase: 500.0, 60), times, period, charge)
    early = isf.kick_response(synthetic_edges(times, period, charge, lambda phase: -500.0, 60), times, period, charge)
    assert np.all(late[1] > 0) and np.all(early[1] < 0)


def test_kicks_without_edges_around_them_fail():
    period, charge = 1e-9, 2e-15
    times = isf.kick_times(period, kicks=4, start=5e-9)
    sequences = synthetic_edges(times, period, charge, lambda phase: 500.0, 60)
    sequences[("x2", "fall")] = sequences[("x2", "fall")][:12]
    with pytest.raises(NoiseError):
        isf.kick_response(sequences, times, period, charge)


def test_kick_pulses_carry_their_charge():
    points = [[float(value) for value in point.split()] for point in isf.kick_pwl([1e-9, 3e-9], 4e-15)]
    time, current = np.array(points).T
    assert np.trapezoid(current, time) == pytest.approx(8e-15)
    assert current.max() == pytest.approx(4e-15 / (isf.KICK_FLAT + isf.KICK_RISE))


# ---------------------------------------------------------------- ring cycle and df/dv

def test_starving_gains_recover_kp_and_kn():
    kp, kn = -1.5e9, 1.9e9
    base = {"frequency": 600e6, "vbp": 0.5, "vbn": 0.95}
    vbn_step = {"frequency": 600e6 + kn * 3e-3, "vbp": 0.5, "vbn": 0.953}
    vbp_step = {"frequency": 600e6 + kp * 2.8e-3 + kn * -2.7e-3, "vbp": 0.5028, "vbn": 0.9473}
    assert ring.starving_gains(base, vbn_step, vbp_step) == pytest.approx((kp, kn), rel=1e-6)
    # the steps told apart by their node moves, not their order
    assert ring.starving_gains(base, vbp_step, vbn_step) == pytest.approx((kp, kn), rel=1e-6)


def test_steps_that_move_both_nodes_alike_fail():
    base = {"frequency": 600e6, "vbp": 0.5, "vbn": 0.95}
    step = {"frequency": 601e6, "vbp": 0.501, "vbn": 0.951}
    with pytest.raises(NoiseError):
        ring.starving_gains(base, step, dict(step))


def test_window_frequency_and_cycle_points():
    period = 1.5e-9
    time = np.linspace(0, 30e-9, 30001)
    wave = {"time": time}
    for index, stage in enumerate(ring.STAGES):
        wave[f"v(xvco.{stage})"] = 0.9 + 0.8 * np.sin(2 * math.pi * (time / period - index / 3))
    sequences = ring.edge_sequences(wave, 0.9)
    assert ring.window_frequency(sequences, 3e-9, 27e-9) == pytest.approx(1 / period, rel=1e-5)
    phases, voltages = ring.cycle_points(wave, sequences, 3e-9, 27e-9, count=4)
    assert voltages[:, 0] == pytest.approx([0.9, 1.7, 0.9, 0.1], abs=2e-3)
    with pytest.raises(NoiseError):
        ring.window_frequency(sequences, 3e-9, 5e-9)


def test_missing_or_garbled_transient_fails(tmp_path):
    with pytest.raises(NoiseError, match="cycle run"):
        ring.read_stage_waves(tmp_path / "none.txt", "cycle run")
    with pytest.raises(NoiseError, match="kick run"):
        ring.read_stage_waves(CASES / "noise_cycle_garbled.txt", "kick run")


# ---------------------------------------------------------------- noise tables and netlists

def test_noise_table_splits_white_and_flicker_by_device():
    table = spectra.read_table(CASES / "noise_table.txt")
    parts = spectra.device_spectra(table)
    assert sorted(parts) == ["xvco.xm9", "xvco.xr1"]
    assert parts["xvco.xm9"]["flicker"] == pytest.approx([16, 0.36, 0])
    assert parts["xvco.xm9"]["white"] == pytest.approx([9, 0.64, 1])
    # a head and the thermal copy across the body, both under the resistor
    assert parts["xvco.xr1"]["white"] == pytest.approx([0, 2, 2])
    assert spectra.total_density(table) == pytest.approx([25, 3, 3])


def test_missing_or_garbled_noise_table_fails(tmp_path):
    with pytest.raises(NoiseError):
        spectra.read_table(tmp_path / "none.txt")
    with pytest.raises(NoiseError):
        spectra.read_table(CASES / "noise_table_garbled.txt")
    table = spectra.read_table(CASES / "noise_table.txt", ["inoise_spectrum"])
    with pytest.raises(NoiseError):
        spectra.device_spectra(table)
    with pytest.raises(NoiseError):
        spectra.total_density(table)


def test_stage_devices_follow_drain_and_source_to_the_supplies():
    found = devices.stage_devices(CASES / "noise_netlist.spice", "out", cell="starved")
    assert sorted(name for name, _ in found) == ["xm1", "xm2", "xm3", "xm4"]
    assert devices.resistor_bodies(CASES / "noise_netlist.spice", {"xa": "starved"}) == ["xa.xr1"]
    with pytest.raises(NoiseError):
        devices.stage_devices(CASES / "noise_netlist.spice", "out", cell="nokit_cell")


def test_body_values_must_all_be_read():
    text = "body xvco.xr1 1.86e+05\nbody xbias.xr1 6.5e+03\n"
    assert devices.read_bodies(text, ["xvco.xr1", "xbias.xr1"]) == {"xvco.xr1": 1.86e5, "xbias.xr1": 6.5e3}
    with pytest.raises(NoiseError):
        devices.read_bodies(text, ["xvco.xr1", "xbias.xr1", "xvco.xr2"])
    with pytest.raises(NoiseError):
        devices.read_bodies("body xvco.xr1 -3\n", ["xvco.xr1"])


# ---------------------------------------------------------------- divider and buffer edges

def test_node_loads_count_capacitors_and_gates_through_the_hierarchy():
    table = netlist.subckt_table([CASES / "noise_netlist.spice"])
    loads = edges.internal_nets(table, "pair", "xp")
    gate = edges.GATE_CAPACITANCE
    assert loads["xp.middle"][0] == pytest.approx(3e-15 + 2e-15 + gate * (0.45 + 2 * 4 + 1))
    assert loads["xp.middle"][1] == pytest.approx(gate * (0.45 + 2 * 4 + 1))
    assert loads["xp.xfirst.top"] == pytest.approx([1e-15, 0.0])


def test_a_node_adds_kt_over_c_over_its_slew_squared():
    time = np.linspace(0, 2e-9, 2001)
    # one rising ramp of 1.8 V in 200 ps through mid-swing at 1 ns
    value = np.clip((time - 0.9e-9) / 200e-12, 0, 1) * 1.8
    loads = {"out": [10e-15, 0.0], "node": [1e-15, 1e-15], "stack": [1e-15, 0.0]}
    found = edges.node_crossings({"time": time, "v(out)": value, "v(node)": value, "v(stack)": value}, loads, 27.0)
    kt = 1.380649e-23 * 300.15
    slew = 1.8 / 200e-12
    variances = {net: variance for _, net, variance in found}
    assert sorted(variances) == ["node", "out"]
    assert variances["node"] == pytest.approx(kt / 1e-15 / slew ** 2, rel=1e-3)
    assert variances["out"] == pytest.approx(variances["node"] / 10, rel=1e-3)
    assert edges.path_variance(found, 0.5e-9, 1.5e-9, ("out",)) == pytest.approx(variances["out"])
    assert edges.path_variance(found, 1.2e-9, 1.5e-9, ("out", "node")) == 0


def test_an_edge_run_without_feedback_edges_fails():
    time = np.linspace(0, 10e-9, 1001)
    clock = 0.9 + 0.9 * np.sign(np.sin(2 * math.pi * time / 1e-9))
    wave = {"time": time, "v(clk)": clock, "v(out)": clock, "v(fb)": np.zeros_like(time)}
    with pytest.raises(NoiseError):
        edges.edge_jitter(wave, {"out": [300e-15, 0.0]}, 1.8, 27.0)


def test_ring_sources_list_the_bias_chain_by_device():
    phases = np.arange(4) / 4
    entry = {
        "cycle": {"frequency": 600e6, "phases": phases},
        "stage": {"white": np.full((4, 2), 1e-22), "flicker": {"xm20": np.full((4, 2), 4e-22)}},
        "bias": {"total": np.array([9e10, 9e8]),
                 "devices": {"xvco.xm9": {"white": np.array([1e10, 1e8]), "flicker": np.array([7e10, 7e8])},
                             "xbias.xm1": {"white": np.array([1e6, 1e4]), "flicker": np.array([0.0, 0.0])}}},
    }
    isfs = [{"frequency": 600e6, "phases": phases, "h": np.full(4, 1000.0)}]
    listed = budget.listed_devices(entry)
    assert listed == {"xvco.xm9"}
    sources = budget.ring_sources(entry, isfs, listed)
    carrier = 600e6 ** 2
    assert sources["stages_white"] == pytest.approx(3 * 1e6 * 1e-22 * np.ones(2))
    assert sources["stages_flicker"] == pytest.approx(3 * 1e6 * 4e-22 * np.ones(2))
    assert sources["bias:xvco.xm9:flicker"] == pytest.approx(np.array([7e10, 7e8]) / carrier)
    assert sources["bias:other"] == pytest.approx(np.array([1e10, 1e8]) / carrier)
