"""The pump's output noise in lock, and the loop filter resistor's, as timing noise at the reference."""

from pathlib import Path

import numpy as np

from model import fit
from noise import NoiseError, spectra
from noise.devices import NOISE_SWEEP, body_control, body_lines, resistor_bodies

BOLTZMANN = 1.380649e-23


def pump_noise_deck(env, levels, bodies, table):
    """.noise of the current into vctrl with up and dn both on, at each vctrl in turn.

    In lock both currents reach the filter only while the PFD's reset overlaps
    them, which is the state held here.
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = fit.deck_head(env, "Pump's output noise with up and dn on", solver="sparse")
    lines += [
        "Vpd pd_src 0 0",
        "Rpd pd_src pd 1k",
        *fit.bias_lines(),
        *fit.steering_lines(),
        *fit.hold_lines(False),
        f"Vctrl vctrl 0 {levels[0]:.6f}",
        "Xpump up upb dn dnb hold vhold ibias_cp vctrl vdd 0 charge_pump",
        "Hsense sense 0 Vctrl 1",
        "Rsense sense 0 1meg",
        "Vnoise_in noise_in 0 dc 0 ac 1",
        "Rnoise_in noise_in 0 1k",
        *body_lines(bodies),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alter Vup_select dc = {vdd}",
        f"alter Vdn_select dc = {vdd}",
        *body_control(bodies),
    ]
    for index, level in enumerate(levels):
        lines += [f"alter Vctrl dc = {level:.6f}", f"noise v(sense) vnoise_in {NOISE_SWEEP} 1", "setplot previous",
                  f"wrdata {table}_{index}.txt all", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_pump(env, folder, levels):
    """White and flicker densities (A^2/Hz) of the pump's output current at each vctrl, summed over devices."""
    bodies = resistor_bodies(env["SIGNOFF_NETLIST"], {"xbias": "bias_gen"})
    name = "pump_noise"
    fit.run_ngspice(pump_noise_deck(env, levels, bodies, name), name, folder)
    results = []
    for index, level in enumerate(levels):
        path = Path(folder) / f"{name}_{index}.txt"
        columns = spectra.read_table(path)
        devices = spectra.device_spectra(columns)
        results.append({"vctrl": level, "frequency": columns["frequency"],
                        "white": sum(part["white"] for part in devices.values()),
                        "flicker": sum(part["flicker"] for part in devices.values())})
        # every device's column is in the sums; the table itself is large
        path.unlink()
    return results


def pump_timing(white, flicker, duty, icp, fref):
    """Timing noise at the reference (s^2/Hz) from the pump's current noise while both currents are on.

    The currents reach the filter for a share duty of each reference cycle, so
    the white part is multiplied by duty and the slow flicker part by duty^2.
    A mean current i is read by the loop as a timing error i / (Icp fref).
    """
    if not 0 < duty < 1:
        raise NoiseError(f"the pump's duty {duty:g} is not a share of the reference cycle")
    return (duty * np.asarray(white) + duty ** 2 * np.asarray(flicker)) / (icp * fref) ** 2


def resistor_timing(frequency, r, c1, temp_c, icp, fref):
    """Timing noise at the reference (s^2/Hz) from the filter resistor's 4kT/R.

    Its noise voltage 4kTR in series with C1 gives a current into vctrl of
    4kTR |j w C1 / (1 + j w R C1)|^2, read as the pump's.
    """
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    voltage = 4 * BOLTZMANN * (temp_c + 273.15) * r
    current = voltage * (omega * c1) ** 2 / (1 + (omega * r * c1) ** 2)
    return current / (icp * fref) ** 2
