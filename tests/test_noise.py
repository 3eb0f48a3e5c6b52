import math
from pathlib import Path

import numpy as np
import pytest

from noise import NoiseError, budget, devices, edges, isf, netlist, pump, replay, ring, spectra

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

FOUR = ring.GATES
KNOWN = {"vbp": -1.1e9, "vbn": 1.75e9, "fsum": -0.26e9, "vfn": 0.5e9}


def step_states(gains=KNOWN, gates=FOUR):
    """Base and one step a gate: each step moves its own gate and, for fsum, vfn through the mirror."""
    base = {"frequency": 600e6, "vbp": 0.51, "vbn": 0.89, "fsum": 1.21, "vfn": 0.80}
    moves = {"vbp": {"vbp": 3e-3}, "vbn": {"vbn": 3e-3, "vbp": -6e-6},
             "fsum": {"fsum": 3.7e-3, "vfn": -3.1e-3}, "vfn": {"vfn": 2.8e-3}}
    states = {"base": base}
    for gate in gates:
        state = {node: base[node] + moves[gate.node].get(node, 0.0) for node in gains}
        state["frequency"] = base["frequency"] + sum(gains[node] * (state[node] - base[node]) for node in gains)
        states[gate.node] = state
    return states


def test_four_gate_steps_give_back_known_gains():
    assert ring.starving_gains(step_states(), FOUR) == pytest.approx(KNOWN, rel=1e-6)
    # the gates' order in the list does not matter
    assert ring.starving_gains(step_states(), FOUR[::-1]) == pytest.approx(KNOWN, rel=1e-6)
    # twice the frequency moves give twice the gains
    doubled = {node: 2 * gain for node, gain in KNOWN.items()}
    assert ring.starving_gains(step_states(doubled), FOUR) == pytest.approx(doubled, rel=1e-6)


def test_a_gain_of_the_wrong_sign_fails():
    swapped = dict(KNOWN, vfn=-KNOWN["vfn"])
    with pytest.raises(NoiseError, match="vfn"):
        ring.starving_gains(step_states(swapped), FOUR)
    wrong = (FOUR[0], ring.Gate("vbn", 3e-9, -1, "band"), *FOUR[2:])
    with pytest.raises(NoiseError, match="vbn"):
        ring.starving_gains(step_states(), wrong)


def test_a_gate_without_its_step_fails():
    states = step_states()
    del states["fsum"]
    with pytest.raises(NoiseError, match="fsum"):
        ring.starving_gains(states, FOUR)
    states = step_states()
    del states["vbn"]["vfn"]
    with pytest.raises(NoiseError, match="vfn"):
        ring.starving_gains(states, FOUR)


def test_steps_that_move_the_gates_alike_fail():
    states = step_states()
    states["vbn"] = dict(states["vbp"])
    with pytest.raises(NoiseError):
        ring.starving_gains(states, FOUR)


def test_two_gate_ring_needs_only_its_list():
    gates = (ring.Gate("vbp", 1e-6, -1, "band"), ring.Gate("vbn", 1e-6, 1, "band"))
    known = {"vbp": -1.45e9, "vbn": 1.9e9}
    assert ring.starving_gains(step_states(known, gates), gates) == pytest.approx(known, rel=1e-6)


def test_cycle_deck_runs_the_base_and_one_step_a_gate():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8"}
    deck = ring.cycle_deck(env, 0, 0.9, 1 / 600e6, "cycle")
    assert deck.count("\ntran ") == 5
    for name in ("base", "vbp", "vbn", "fsum", "vfn"):
        assert f"wrdata cycle_{name}.txt" in deck
    assert "alter ivbn dc = 3.0000e-09" in deck and "alter ifsum dc = 1.0000e-06" in deck
    assert "Xvco vctrl band0 band1 band2 ibias_ring pd 0 ring vdd 0 ring_vco" in deck


def test_held_ring_steps_are_read_for_every_gate():
    text = "\n".join(["starving base 0.5 0.9 1.2 0.8", "starving vbp 0.503 0.9 1.2 0.8",
                      "starving vbn 0.5 0.903 1.2 0.8", "starving fsum 0.5 0.9 1.204 0.797",
                      "starving vfn 0.5 0.9 1.2 0.803"])
    states = devices.read_starving(text, "held")
    assert states["fsum"] == {"vbp": 0.5, "vbn": 0.9, "fsum": 1.204, "vfn": 0.797}
    with pytest.raises(NoiseError, match="held"):
        devices.read_starving(text.replace("starving vfn 0.5 0.9 1.2 0.803", ""), "held")
    with pytest.raises(NoiseError, match="held"):
        devices.read_starving(text.replace("0.803", "0.8x3"), "held")


def test_frequency_output_sums_every_gate_in_series():
    lines = devices.frequency_lines({"vbp": -1.1e9, "vbn": 1.75e9, "fsum": -2.6e8})
    assert lines[:3] == ["Ek_vbp freq freq_1 xvco.vbp 0 -1.100000e+09", "Ek_vbn freq_1 freq_2 xvco.vbn 0 1.750000e+09",
                         "Ek_fsum freq_2 0 xvco.fsum 0 -2.600000e+08"]
    with pytest.raises(NoiseError):
        devices.frequency_lines({})


def test_chain_devices_fall_in_the_fine_path_and_the_band_filter():
    gates = (ring.Gate("vbn", 3e-9, 1, "band"), ring.Gate("fsum", 1e-6, -1, "fine"))
    groups = devices.chain_groups(CASES / "noise_ring_paths.spice", gates, cell="paths", instance="xr")
    assert groups == {"xr.xm4": "fine", "xr.xm5": "fine", "xr.xr2": "fine", "xr.xr1": "filter"}
    # with no fine gate the followers belong to the band chain
    assert devices.chain_groups(CASES / "noise_ring_paths.spice", gates[:1], cell="paths", instance="xr") == \
        {"xr.xr1": "filter"}


def test_band_filter_on_res_high_po_falls_in_the_band_filter():
    gates = (ring.Gate("vbn", 3e-9, 1, "band"), ring.Gate("fsum", 1e-6, -1, "fine"))
    groups = devices.chain_groups(CASES / "noise_ring_paths_high_po.spice", gates, cell="paths", instance="xr")
    assert groups == {"xr.xm4": "fine", "xr.xm5": "fine", "xr.xr2": "fine", "xr.xr1": "filter"}
    assert devices.resistor_bodies(CASES / "noise_ring_paths_high_po.spice", {"xr": "paths"}) == []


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


def test_res_high_po_head_and_body_add_under_the_resistor():
    # res_high_po is a head and a body of plain model resistors, both noisy in ngspice
    table = spectra.read_table(CASES / "noise_table_high_po.txt")
    parts = spectra.device_spectra(table)
    assert sorted(parts) == ["xvco.xr10"]
    assert parts["xvco.xr10"]["white"] == pytest.approx([5, 5])
    assert parts["xvco.xr10"]["flicker"] == pytest.approx([0, 0])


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


def test_ring_sources_list_the_bias_chain_by_device_and_group():
    phases = np.arange(4) / 4
    entry = {
        "cycle": {"frequency": 600e6, "phases": phases},
        "stage": {"white": np.full((4, 2), 1e-22), "flicker": {"xm20": np.full((4, 2), 4e-22)}},
        "bias": {"total": np.array([8.3006e10, 8.3006e8]),
                 "devices": {"xvco.xm36": {"white": np.array([1e10, 1e8]), "flicker": np.array([7e10, 7e8])},
                             "xvco.xm113": {"white": np.array([1e9, 1e7]), "flicker": np.array([2e9, 2e7])},
                             "xvco.xr5": {"white": np.array([5e6, 5e4]), "flicker": np.array([0.0, 0.0])},
                             "xbias.xm1": {"white": np.array([1e6, 1e4]), "flicker": np.array([0.0, 0.0])}}},
    }
    isfs = [{"frequency": 600e6, "phases": phases, "h": np.full(4, 1000.0)}]
    listed = budget.listed_devices(entry)
    assert listed == {"xvco.xm36", "xvco.xm113"}
    groups = {"xvco.xm113": "fine", "xvco.xr5": "filter"}
    sources = budget.ring_sources(entry, isfs, listed, groups)
    carrier = 600e6 ** 2
    assert sources["stages_white"] == pytest.approx(3 * 1e6 * 1e-22 * np.ones(2))
    assert sources["stages_flicker"] == pytest.approx(3 * 1e6 * 4e-22 * np.ones(2))
    assert sources["band:xvco.xm36:flicker"] == pytest.approx(np.array([7e10, 7e8]) / carrier)
    assert sources["fine:xvco.xm113:white"] == pytest.approx(np.array([1e9, 1e7]) / carrier)
    assert sources["filter:other"] == pytest.approx(np.array([5e6, 5e4]) / carrier)
    assert sources["band:other"] == pytest.approx(np.array([1e6, 1e4]) / carrier)
    assert sources["fine:other"] == pytest.approx([0.0, 0.0])
    # every group adds up to the chain's total
    chain = sum(density for name, density in sources.items() if not name.startswith("stages_"))
    assert chain == pytest.approx(entry["bias"]["total"] / carrier)


def test_free_ring_levels_by_group_and_a_silent_group():
    frequency = np.array([1e5, 1e6, 1e7, 1e8])
    sy = np.full(4, 1e-17)
    result = {"sources": {"stages_white": sy, "band:other": 3 * sy, "filter:other": 0 * sy, "fine:other": sy}}
    levels = budget.free_ring_levels(result, frequency, 600e6, at=1e6)
    # L = S_phi / 2 = S_y f0^2 / f^2 / 2
    single = 10 * math.log10(1e-17 * 600e6 ** 2 / 1e6 ** 2 / 2)
    assert levels["ring_stages"] == pytest.approx(single)
    assert levels["band_chain"] == pytest.approx(single + 10 * math.log10(3))
    assert levels["total"] == pytest.approx(single + 10 * math.log10(5))
    assert levels["band_filter"] is None


# ---------------------------------------------------------------- replay on another ring

def test_a_ring_is_swapped_for_a_committed_one():
    cells = ".subckt pfd a b\nX1 a b inv\n.ends\n.subckt ring_vco vctrl ring vdd vss\nXM1 new\n.ends\n.subckt tail c\n.ends\n"
    old = "* old\n.subckt ring_vco vctrl band0 ring vdd vss\nXM9 old\n.ends\n"
    swapped = replay.swap_subckt(cells, "ring_vco", old)
    assert "XM9 old" in swapped and "XM1 new" not in swapped
    assert swapped.startswith(".subckt pfd a b") and swapped.endswith(".subckt tail c\n.ends\n")
    with pytest.raises(NoiseError):
        replay.swap_subckt(cells, "ring_vco", "* nothing here\n")
    with pytest.raises(NoiseError):
        replay.swap_subckt(cells + cells, "ring_vco", old)


def test_replay_refuses_a_header_at_other_conditions(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    params = {"corner": "tt", "temp_c": 27.0, "vdd_v": 1.8}
    env = replay.environment(run, tmp_path / "out", params, "* cells\n")
    assert env["SIGNOFF_NETLIST"] == str(tmp_path / "out" / "cells.spice")
    with pytest.raises(NoiseError):
        replay.environment(run, tmp_path / "out", dict(params, temp_c=125.0), "* cells\n")
    (run / "header.spice").write_text("* tt\n")
    with pytest.raises(NoiseError):
        replay.environment(run, tmp_path / "out", params, "* cells\n")


def test_replay_finds_the_run_s_ngspice_settings(tmp_path):
    run = tmp_path / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    with pytest.raises(NoiseError, match="spiceinit"):
        replay.userinit_dir(run)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    assert replay.userinit_dir(run) == tmp_path / "spice"


def test_replay_of_a_folder_without_cells_fails(tmp_path):
    (tmp_path / "params.txt").write_text((Path(__file__).parents[1] / "model" / "params" / "tt.txt").read_text())
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    with pytest.raises(NoiseError, match="cells.spice"):
        replay.main([str(tmp_path / "out"), "--run", str(tmp_path)])


def test_negative_channel_part_is_taken_as_zero():
    # densities 16 + 4 - 3 at 1 kHz and 1 + 4 - 0 at 10 kHz; the channel's -3 prints as nan
    table = spectra.read_table(CASES / "noise_table_negative.txt")
    assert table["negative_parts"] == ["xvco.xm80"]
    parts = spectra.device_spectra(table)
    assert parts["xvco.xm80"]["flicker"] == pytest.approx([16, 1])
    assert parts["xvco.xm80"]["white"] == pytest.approx([4, 4])
    assert spectra.total_density(table) == pytest.approx([20, 5])


def test_non_finite_total_still_fails(tmp_path):
    text = (CASES / "noise_table_negative.txt").read_text().splitlines()
    fields = text[1].split()
    fields[2] = "nan"
    (tmp_path / "table.txt").write_text("\n".join([text[0], " ".join(fields), text[2]]) + "\n")
    with pytest.raises(NoiseError, match="non-finite"):
        spectra.read_table(tmp_path / "table.txt")
