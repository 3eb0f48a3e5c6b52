"""The budget's figures as the model bench prints them."""

from noise import budget


def print_figure(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}", flush=True)


def report_noise(summary, params, folder, say, netlist="schematic"):
    """The budget's figures at the worst lock point, its log lines, and its small tables in folder."""
    say("jitter figures are an estimate from .noise and the ring's impulse sensitivity, not a measured random "
        "jitter: ngspice's devices are silent in transient")
    for key in ("measured", "interpolated"):
        points = ", ".join(f"N = {point['n']} band {point['band']} at {point['vctrl']:.3f} V" for point in summary[key])
        say(f"noise {key}: {points or 'none'}")
    for result in summary["results"]:
        point = result["point"]
        say(f"N = {point['n']}, band {point['band']}, vctrl {point['vctrl']:.3f} V "
            f"({'measured' if result['measured'] else 'interpolated'}): jitter {result['jitter'] * 1e12:.2f} ps; "
            + ", ".join(f"{name} {result['parts'][name] * 1e12:.3f}" for name in budget.SOURCES))
    worst = summary["worst"]
    point = worst["point"]
    say(f"worst jitter: N = {point['n']}, band {point['band']}, vctrl {point['vctrl']:.3f} V "
        f"({'measured' if worst['measured'] else 'interpolated'}), 10 kHz to 20 MHz")
    print_figure("jitter_ps", worst["jitter"] * 1e12, 2)
    for name in budget.SOURCES:
        print_figure(f"jitter_{name}_ps", worst["parts"][name] * 1e12)

    carrier = point["n"] * params["fref_hz"]
    frequency = summary["noise_frequency"]
    entry = next((entry for entry in summary["entries"] if entry["point"] is point), None)
    if entry:
        say("df/dv at the worst point (GHz/V): "
            + ", ".join(f"{node} {gain / 1e9:.3f}" for node, gain in entry["gains"].items()))
    for offset in budget.OFFSETS:
        label = f"{offset / 1e6:.0f}mhz"
        say(f"free ring at the worst point, L({offset / 1e6:.0f} MHz) as S_phi/2 at {carrier / 1e6:.0f} MHz, by source")
        for name, level in budget.free_ring_levels(worst, frequency, carrier, offset).items():
            if level is None:
                say(f"  {name}: no such source in this ring")
            else:
                print_figure(f"ring_l{label}_dbc" if name == "total" else f"ring_l{label}_{name}_dbc", level, 1)
    for device, share in budget.device_shares(worst, frequency)[:6]:
        both = share["white"] + share["flicker"]
        names = [f"{share['group']}:{device}:white", f"{share['group']}:{device}:flicker"]
        level = budget.free_ring_level(worst, frequency, names, carrier)
        say(f"  {share['group']} {device}: L(1 MHz) {level:.1f} dBc/Hz, {share['flicker'] / both * 100:.0f}% flicker")
    budget.write_tables(summary, params, folder, netlist)
    print_figure("noise_cpu_min", summary["cpu_s"] / 60, 2)
