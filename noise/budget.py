"""Random-jitter budget of the loop at every lock point, and the sums that make it.

Timing noise x(t) is the time by which the edges come late, in s, and S_x(f)
its one-sided density in s^2/Hz. It is the same at the ring and at any
divided output. Phase noise is printed as L(f) = S_phi(f) / 2 with
S_phi = (2 pi f0)^2 S_x, in dBc/Hz at the carrier f0 named with it.
"""

import math

import numpy as np

from model import fit, loop
from noise import NoiseError, devices, edges, isf, pump, ring

LOW_HZ = 10e3
HIGH_HZ = 20e6
POINTS_PER_DECADE = 100
STAGES = 3
FLOOR = 1e-300
# interpolation carries a silent source as FLOOR; below this a density counts as none
SILENT = 1e-250


# ---------------------------------------------------------------- ring stages

def stage_white(h, white, stages=STAGES):
    """Fractional-frequency density S_y (1/Hz) from the stages' white current noise.

    With dx/dt = h(theta) i(t) and i cyclostationary, i = alpha(theta) w(t) with
    w white, only the cycle's mean of (h alpha)^2 reaches low frequencies:
    S_y = mean over theta of h^2 S_i(theta). h is in s/C at the cycle points
    and white (A^2/Hz) is points x frequencies. The three stages are alike
    with their ISF and noise a third of a cycle apart, so they add three times
    stage 1's share.
    """
    h = np.asarray(h, dtype=float)
    white = np.asarray(white, dtype=float)
    if white.ndim != 2 or white.shape[0] != len(h):
        raise NoiseError(f"{len(h)} ISF points against noise at {white.shape[0]} points")
    return stages * np.mean(h[:, None] ** 2 * white, axis=0)


def stage_flicker(h, flicker, stages=STAGES):
    """S_y (1/Hz) from each device's flicker current, upconverted by the ISF's mean.

    A device's slow noise follows its bias over the cycle, i = alpha(theta) n(t)
    with alpha = sqrt(S_i(theta) / S_n), so only the cycle's mean of h alpha
    passes: S_y = (mean of h sqrt(S_i(theta)))^2, device by device since their
    flicker is independent. Returns {device: S_y}.
    """
    h = np.asarray(h, dtype=float)
    result = {}
    for device, density in flicker.items():
        density = np.asarray(density, dtype=float)
        if density.ndim != 2 or density.shape[0] != len(h):
            raise NoiseError(f"{device}: flicker at {density.shape[0]} points against {len(h)} ISF points")
        result[device] = stages * np.mean(h[:, None] * np.sqrt(density), axis=0) ** 2
    return result


def periodic_resample(phases, values, grid):
    """values at phases (cycles, any order) read at grid by linear interpolation around the cycle."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    return np.interp(np.asarray(grid, dtype=float) % 1.0, phases[order], np.asarray(values, dtype=float)[order],
                     period=1.0)


def isf_at(frequency, measured, grid):
    """h (s/C) at a ring frequency, on grid, from ISFs measured at other frequencies.

    h f0 keeps its shape over the lock points: at tt its rms differed by 4%
    between bands 2 and 4 at N = 19, and by 3% from N = 12 to N = 19. So h f0
    is interpolated in f0 and divided by f0.
    """
    measured = sorted(measured, key=lambda entry: entry["frequency"])
    shapes = np.array([periodic_resample(entry["phases"], entry["h"] * entry["frequency"], grid) for entry in measured])
    frequencies = [entry["frequency"] for entry in measured]
    shape = np.array([np.interp(frequency, frequencies, shapes[:, k]) for k in range(len(grid))])
    return shape / frequency


# ---------------------------------------------------------------- conversions

def timing_from_fractional(sy, frequency):
    """S_x (s^2/Hz) from the fractional-frequency density: x is the integral of y."""
    return np.asarray(sy) / (2 * math.pi * np.asarray(frequency)) ** 2


def fractional_from_frequency(sf, carrier):
    """S_y (1/Hz) from a frequency density S_f (Hz^2/Hz) at the carrier."""
    return np.asarray(sf) / carrier ** 2


def phase_noise_dbc(sx, carrier):
    """L(f) in dBc/Hz at the carrier from S_x."""
    return 10 * np.log10(np.maximum((2 * math.pi * carrier) ** 2 * np.asarray(sx) / 2, FLOOR))


def sampled_edges(sigma, rate, frequency):
    """S_x of edges each off by an independent sigma (s rms), rate edges a second: 2 sigma^2 / rate up to rate/2."""
    frequency = np.asarray(frequency, dtype=float)
    return np.where(frequency <= rate / 2, 2 * sigma ** 2 / rate, 0.0)


def log_resample(frequency, density, grid):
    """A density read at grid by straight lines on log-log axes (power laws come through exactly)."""
    frequency = np.asarray(frequency, dtype=float)
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"the density covers {frequency[0]:g} to {frequency[-1]:g} Hz, not "
                         f"{grid[0]:g} to {grid[-1]:g} Hz")
    values = np.log(np.maximum(np.asarray(density, dtype=float), FLOOR))
    return np.exp(np.interp(np.log(grid), np.log(frequency), values))


def grid(low=LOW_HZ, high=HIGH_HZ):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(round(decades * POINTS_PER_DECADE)) + 1)


def integrate(frequency, density):
    """rms (s) of a timing density over its frequency span, by trapezoids."""
    return math.sqrt(max(float(np.trapezoid(density, frequency)), 0.0))


def cumulative(frequency, density):
    """rms (s) integrated from the span's start up to each frequency."""
    steps = 0.5 * (density[1:] + density[:-1]) * np.diff(frequency)
    return np.sqrt(np.concatenate([[0.0], np.cumsum(steps)]))


# ---------------------------------------------------------------- loop

def transfers(point, params, frequency):
    """|1 / (1 + L)|^2 for the ring's noise and |L / (1 + L)|^2 for the reference side's, at one lock point."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    gain = loop.open_loop(s, point["icp"], point["kvco"], point["n"], params["filter_r_ohm"], params["filter_c1_f"],
                          params["filter_c2_f"], params["fref_hz"])
    return np.abs(1 / (1 + gain)) ** 2, np.abs(gain / (1 + gain)) ** 2


def output_noise(point, params, ring, reference, direct, frequency):
    """Each source's timing density at the output: the ring's through 1/(1+L), the reference side's through
    L/(1+L), and the output's own edges as they are. Each argument maps a source to S_x on frequency."""
    ring_gain, reference_gain = transfers(point, params, frequency)
    shaped = {name: density * ring_gain for name, density in ring.items()}
    shaped.update({name: density * reference_gain for name, density in reference.items()})
    shaped.update(direct)
    return shaped


def jitter_by_source(frequency, shaped):
    """rms jitter (s) of each source over the span, and of all together."""
    parts = {name: integrate(frequency, density) for name, density in shaped.items()}
    return parts, math.sqrt(sum(value ** 2 for value in parts.values()))


def worst(results):
    """The lock point with the largest total jitter."""
    if not results:
        raise NoiseError("no lock point to judge")
    return max(results, key=lambda result: result["jitter"])


# ---------------------------------------------------------------- lock points

def bracket(points):
    """The lock points to measure: the lowest and highest vctrl of each band. Returns (measured, interpolated)."""
    measured = []
    for band in sorted({point["band"] for point in points}):
        here = sorted((point for point in points if point["band"] == band), key=lambda point: point["vctrl"])
        for point in (here[0], here[-1]):
            if point not in measured:
                measured.append(point)
    return measured, [point for point in points if point not in measured]


def interpolate_sources(point, measured):
    """A lock point's ring sources (S_y by name) from the measured ends of its band, log-linear in vctrl."""
    ends = sorted((entry for entry in measured if entry["point"]["band"] == point["band"]),
                  key=lambda entry: entry["point"]["vctrl"])
    if not ends:
        raise NoiseError(f"band {point['band']} has no measured lock point")
    low, high = ends[0], ends[-1]
    span = high["point"]["vctrl"] - low["point"]["vctrl"]
    weight = 0.0 if span <= 0 else (point["vctrl"] - low["point"]["vctrl"]) / span
    if not -1e-9 <= weight <= 1 + 1e-9:
        raise NoiseError(f"N = {point['n']}, band {point['band']}: vctrl {point['vctrl']:.3f} V lies outside the "
                         "band's measured points")
    if set(low["sources"]) != set(high["sources"]):
        raise NoiseError(f"band {point['band']}: its two measured points name different sources")

    def log(entry, name):
        return np.log(np.maximum(entry["sources"][name], FLOOR))

    return {name: np.exp((1 - weight) * log(low, name) + weight * log(high, name)) for name in low["sources"]}


# ---------------------------------------------------------------- measuring a lock point

def measure_point(env, folder, point, fref, cell=ring.RING_VCO):
    """Cycle, df/dv at the starving gates, the bias chain's noise and the stage noise at one lock point.

    The frequency steps come from the running ring and the gate steps from the
    held ring that .noise sees, so that sum K_i v(gate_i) gives the running
    ring's frequency for any current into the gates, whatever the two rings'
    node impedances.
    """
    band, vctrl = point["band"], point["vctrl"]
    cycle = ring.measure_cycle(env, folder, band, vctrl, 1 / (point["n"] * fref), cell)
    stage = devices.measure_stage_noise(env, folder, band, vctrl, cycle["voltages"], cell)
    states = {key: {"frequency": frequency, **stage["starving"][key]} for key, frequency in cycle["frequencies"].items()}
    gains = ring.starving_gains(states, cell.gates)
    bias = devices.measure_bias_chain(env, folder, band, vctrl, cycle["voltages"].mean(axis=0), gains, cell)
    if not np.allclose(bias["frequency"], stage["frequency"]):
        raise NoiseError("the bias chain's and the stages' noise come on different frequencies")
    return {"point": point, "cycle": cycle, "gains": gains, "bias": bias, "stage": stage,
            "frequency": bias["frequency"]}


def listed_devices(entry, share=1e-3):
    """The bias chain's devices that reach share of its total somewhere."""
    bias = entry["bias"]
    return {device for device, parts in bias["devices"].items()
            if np.any(parts["white"] + parts["flicker"] > share * bias["total"])}


def ring_sources(entry, isfs, listed, groups):
    """The ring's fractional-frequency noise S_y (1/Hz) by source at one measured lock point.

    Keys: stages_white and stages_flicker; GROUP:DEVICE:white and :flicker for
    each listed device of the bias chain, its group from groups (band when not
    named); and GROUP:other for the rest of each group. The chain's total less
    its devices, the output's own resistor, goes to band:other.
    """
    cycle, stage, bias = entry["cycle"], entry["stage"], entry["bias"]
    h = isf_at(cycle["frequency"], isfs, cycle["phases"])
    sources = {"stages_white": stage_white(h, stage["white"]),
               "stages_flicker": sum(stage_flicker(h, stage["flicker"]).values())}
    carrier = cycle["frequency"]
    total = fractional_from_frequency(bias["total"], carrier)
    rest = {name: np.zeros_like(total) for name in devices.CHAIN_GROUPS}
    residue = total.copy()
    for device, parts in sorted(bias["devices"].items()):
        name = groups.get(device, "band")
        for kind in ("white", "flicker"):
            density = fractional_from_frequency(parts[kind], carrier)
            residue -= density
            if device in listed:
                sources[f"{name}:{device}:{kind}"] = density
            else:
                rest[name] += density
    for device in sorted(set(listed) - set(bias["devices"])):
        for kind in ("white", "flicker"):
            sources[f"{groups.get(device, 'band')}:{device}:{kind}"] = np.zeros_like(total)
    rest["band"] += np.clip(residue, 0.0, None)
    sources.update({f"{name}:other": density for name, density in rest.items()})
    return sources


def group(sources, prefix):
    return sum((density for name, density in sources.items() if name.startswith(prefix)),
               np.zeros_like(next(iter(sources.values()))))


# the ring's sources as the budget prints them, by the prefix of their names
RING_GROUPS = {"ring_stages": "stages_", "band_chain": "band:", "band_filter": "filter:", "fine_path": "fine:"}


# ---------------------------------------------------------------- the budget

def lock_point_budget(point, sources, noise_frequency, pump_noise, edge_sigmas, params, span):
    """Each source's timing density at the output on span, and its jitter, at one lock point."""
    fref = params["fref_hz"]
    ring_parts = {name: log_resample(noise_frequency, timing_from_fractional(density, noise_frequency), span)
                  for name, density in sources.items()}
    ring_side = {name: group(ring_parts, prefix) for name, prefix in RING_GROUPS.items()}
    duty = params["pfd_reset_s"] * fref
    reference_side = {
        "pump": log_resample(noise_frequency, pump.pump_timing(pump_noise["white"], pump_noise["flicker"], duty,
                                                               point["icp"], fref), span),
        "resistor": pump.resistor_timing(span, params["filter_r_ohm"], params["filter_c1_f"], params["temp_c"],
                                         point["icp"], fref),
        "divider": sampled_edges(edge_sigmas["divider"], fref, span),
    }
    direct = {"buffers": sampled_edges(edge_sigmas["buffers"], point["n"] * fref / 2, span)}
    shaped = output_noise(point, params, ring_side, reference_side, direct, span)
    parts, total = jitter_by_source(span, shaped)
    return {"point": point, "shaped": shaped, "parts": parts, "jitter": total, "sources": sources}


class Meter:
    """CPU time of ngspice runs since the last reading."""

    def __init__(self):
        self.start = self.last = fit.cpu_seconds()

    def lap(self):
        now = fit.cpu_seconds()
        spent, self.last = now - self.last, now
        return spent

    def total(self):
        return fit.cpu_seconds() - self.start


def estimate(env, params, folder, log, cell=ring.RING_VCO):
    """The budget at this corner: every lock point's jitter by source, and the worst.

    The lowest and highest vctrl of each band are measured and the lock points
    between them interpolated. The ISF is measured at the measured points of
    lowest and highest ring frequency and interpolated over frequency between.
    The pump is measured at every lock point's vctrl, and the divider and buffer
    edges once, at the lowest N.
    """
    folder.mkdir(parents=True, exist_ok=True)
    fref = params["fref_hz"]
    meter = Meter()
    points = loop.lock_points(params)
    measured_points, interpolated_points = bracket(points)
    groups = devices.chain_groups(env["SIGNOFF_NETLIST"], cell.gates)

    entries = []
    for point in measured_points:
        entry = measure_point(env, folder, point, fref, cell)
        entries.append(entry)
        gains = ", ".join(f"{node} {gain / 1e9:.3f}" for node, gain in entry["gains"].items())
        log(f"N = {point['n']}, band {point['band']}, vctrl {point['vctrl']:.3f} V: ring "
            f"{entry['cycle']['frequency'] / 1e6:.1f} MHz, df/dv (GHz/V) {gains} ({meter.lap():.0f} CPU s)")
        if entry["bias"]["negative_parts"]:
            log(f"N = {point['n']}: negative channel density taken as zero in "
                + ", ".join(entry["bias"]["negative_parts"]))

    by_frequency = sorted(entries, key=lambda entry: entry["cycle"]["frequency"])
    isfs = []
    for entry in [by_frequency[0], by_frequency[-1]] if len(by_frequency) > 1 else by_frequency:
        point = entry["point"]
        result = isf.measure_isf(env, folder, point["band"], point["vctrl"], 1 / entry["cycle"]["frequency"],
                                 cell=cell)
        result["frequency"] = 1 / result["period"]
        result["point"] = point
        isfs.append(result)
        log(f"ISF at N = {point['n']}, band {point['band']}, vctrl {point['vctrl']:.3f} V: {len(result['h'])} kicks of "
            f"{isf.KICK_CHARGE * 1e15:.0f} fC on {isf.KICK_NODE}, h rms {np.sqrt(np.mean(result['h'] ** 2)):.0f} s/C, "
            f"mean {np.mean(result['h']):.0f} s/C, largest spread over the edges {np.max(result['spread']):.0f} s/C "
            f"({meter.lap():.0f} CPU s)")
    listed = set().union(*(listed_devices(entry) for entry in entries))
    for entry in entries:
        entry["sources"] = ring_sources(entry, isfs, listed, groups)

    levels = sorted({round(point["vctrl"], 6) for point in points})
    pump_noise = {entry["vctrl"]: entry for entry in pump.measure_pump(env, folder, levels)}
    log(f"pump: .noise with up and dn on at {len(levels)} vctrl levels, gated by the PFD's overlap "
        f"{params['pfd_reset_s'] * 1e12:.0f} ps from the fit ({meter.lap():.0f} CPU s)")

    lowest = min(points, key=lambda point: point["n"])
    edge_sigmas = edges.measure_edges(env, folder, lowest["n"], lowest["n"] * fref)
    log(f"edges: bound of {edge_sigmas['divider'] * 1e12:.3f} ps rms on a feedback edge and "
        f"{edge_sigmas['buffers'] * 1e12:.3f} ps on an output edge, kT/C over slew^2 at "
        f"{edge_sigmas['nodes']} nodes at N = {lowest['n']} ({meter.lap():.0f} CPU s)")

    noise_frequency = entries[0]["frequency"]
    if not all(np.allclose(entry["frequency"], noise_frequency) for entry in [*entries, *pump_noise.values()]):
        raise NoiseError("the noise tables do not share one frequency sweep")
    span = grid()
    results = []
    for point in points:
        entry = next((entry for entry in entries if entry["point"] is point), None)
        sources = entry["sources"] if entry else interpolate_sources(point, entries)
        result = lock_point_budget(point, sources, noise_frequency, pump_noise[round(point["vctrl"], 6)],
                                   edge_sigmas, params, span)
        result["measured"] = entry is not None
        results.append(result)
    return {"results": results, "worst": worst(results), "span": span, "noise_frequency": noise_frequency,
            "isfs": isfs, "entries": entries, "edges": edge_sigmas, "cpu_s": meter.total(),
            "measured": measured_points, "interpolated": interpolated_points, "groups": groups}


# ---------------------------------------------------------------- report

SOURCES = (*RING_GROUPS, "pump", "resistor", "divider", "buffers")
OFFSETS = (1e6, 10e6)


def free_ring_level(result, noise_frequency, names, carrier, at=1e6):
    """The free ring's L (dBc/Hz at the carrier) at one offset from the named sources, at one lock point."""
    density = sum(log_resample(noise_frequency, result["sources"][name], np.array([at])) for name in names)
    return float(phase_noise_dbc(timing_from_fractional(density, at), carrier)[0])


def free_ring_levels(result, noise_frequency, carrier, at=1e6):
    """The free ring's L at one offset, in all and by group; None for a group with no noise."""
    sources = result["sources"]
    levels = {"total": free_ring_level(result, noise_frequency, list(sources), carrier, at)}
    for name, prefix in RING_GROUPS.items():
        names = [source for source in sources if source.startswith(prefix)]
        silent = not any(np.any(sources[source] > SILENT) for source in names)
        levels[name] = None if silent else free_ring_level(result, noise_frequency, names, carrier, at)
    return levels


def device_shares(result, noise_frequency, at=1e6):
    """The bias chain's listed devices by their S_y at one frequency, largest first, with group and flicker share."""
    totals = {}
    for name, density in result["sources"].items():
        fields = name.split(":")
        if len(fields) == 3:
            value = float(log_resample(noise_frequency, density, np.array([at]))[0])
            entry = totals.setdefault(fields[1], {"group": fields[0], "white": 0.0, "flicker": 0.0})
            entry[fields[2]] = value
    return sorted(totals.items(), key=lambda item: -(item[1]["white"] + item[1]["flicker"]))


def write_tables(summary, params, folder, netlist="schematic"):
    """Small text tables for the plots: lock points, the free ring at the worst point, the output's noise."""
    worst_result, span, noise_frequency = summary["worst"], summary["span"], summary["noise_frequency"]
    lines = ["n band vctrl_v measured jitter_ps " + " ".join(f"{name}_ps" for name in SOURCES)]
    for result in summary["results"]:
        point = result["point"]
        lines.append(f"{point['n']} {point['band']} {point['vctrl']:.4f} {int(result['measured'])} "
                     f"{result['jitter'] * 1e12:.4f} " + " ".join(f"{result['parts'][name] * 1e12:.4f}" for name in SOURCES))
    (folder / "noise_points.txt").write_text("\n".join(lines) + "\n")

    carrier = worst_result["point"]["n"] * params["fref_hz"]
    sources = worst_result["sources"]
    groups = {"stages_white": sources["stages_white"], "stages_flicker": sources["stages_flicker"]}
    groups.update({name: group(sources, prefix) for name, prefix in RING_GROUPS.items() if name != "ring_stages"})
    for device, share in device_shares(worst_result, noise_frequency)[:3]:
        groups[device] = sources[f"{share['group']}:{device}:white"] + sources[f"{share['group']}:{device}:flicker"]
    groups = {name: density for name, density in groups.items() if np.any(density > SILENT)}
    groups["total"] = sum(sources.values())
    where = f"N = {worst_result['point']['n']}, band {worst_result['point']['band']}"
    lines = [f"# free ring at {where}, carrier {carrier / 1e6:.6g} MHz, L(f) in dBc/Hz", f"# netlist: {netlist}",
             "frequency_hz " + " ".join(groups)]
    for k, frequency in enumerate(noise_frequency):
        values = [phase_noise_dbc(timing_from_fractional(density[k], frequency), carrier) for density in groups.values()]
        lines.append(f"{frequency:.6e} " + " ".join(f"{value:.3f}" for value in values))
    (folder / "noise_ring.txt").write_text("\n".join(lines) + "\n")

    lines = [f"# output at {where}, output {carrier / 2e6:.6g} MHz, S_x in s^2/Hz", f"# netlist: {netlist}",
             "frequency_hz " + " ".join(SOURCES)]
    for k, frequency in enumerate(span):
        lines.append(f"{frequency:.6e} " + " ".join(f"{worst_result['shaped'][name][k]:.6e}" for name in SOURCES))
    (folder / "noise_output.txt").write_text("\n".join(lines) + "\n")
