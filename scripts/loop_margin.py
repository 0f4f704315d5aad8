# Phase margin of the constant-Ron loop from double injection

import os

import numpy as np

from benchdata import BenchDataError, main, progress, read_table, report, run_folder

CODES = (0, 31)


def loop_gain(voltage_return, voltage_forward, injector_current):
    """Loop gain from the two injections at one break point.

    voltage_return and voltage_forward are the voltages either side of the
    series source with voltage injection (return on the kvga_ron side).
    injector_current is the series source's current, from the kvga_att side
    to the kvga_ron side, with 1 A injected into the kvga_att side.
    """
    voltage_ratio = -voltage_return / voltage_forward
    current_ratio = injector_current / (1.0 - injector_current)
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def phase_margin(frequency, gain):
    """Least phase margin over every downward unity-gain crossing."""
    magnitude = np.abs(gain)
    phase = np.angle(gain, deg=True)
    # Start the phase near 0 for negative feedback, near -180 for positive
    start = (phase[0] + 270.0) % 360.0 - 270.0
    phase = start + np.degrees(np.unwrap(np.radians(phase - phase[0])))
    above = magnitude > 1.0
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if not above[0] or len(crossings) == 0:
        raise BenchDataError("the loop gain does not fall through 1 within the sweep")
    margins = []
    for index in crossings:
        log_frequency = np.log10(frequency[index:index + 2])
        log_magnitude = np.log10(magnitude[index:index + 2])
        share = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180.0 + crossing_phase, 10 ** (log_frequency[0] + share * (log_frequency[1] - log_frequency[0]))))
    return min(margins)


def run(arguments):
    folder = run_folder(arguments)
    worst = None
    for code in CODES:
        frequency, voltages = read_table(os.path.join(folder, f"ron_{code}_voltage.txt"), ("v(vga)", "v(vgr)"))
        current_frequency, currents = read_table(os.path.join(folder, f"ron_{code}_current.txt"), ("i(vinj)",))
        if len(current_frequency) != len(frequency) or np.any(np.abs(current_frequency / frequency - 1.0) > 1e-6):
            raise BenchDataError(f"code {code}: the two injections were swept at other frequencies")
        gain = loop_gain(voltages["v(vgr)"], voltages["v(vga)"], currents["i(vinj)"])
        margin, crossing = phase_margin(frequency, gain)
        progress("ron", f"code {code}: DC loop gain {20 * np.log10(abs(gain[0])):.1f} dB, "
                        f"crossing at {crossing / 1e6:.3g} MHz, margin {margin:.1f} deg")
        worst = margin if worst is None else min(worst, margin)
    report({"phase_margin_deg": worst})


if __name__ == "__main__":
    main("loop_margin", run)
