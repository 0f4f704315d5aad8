# S-parameter figures of the ac and stability benches

import os

import numpy as np

from benchdata import BenchDataError, main, nearest_index, progress, read_sweeps, report, run_folder

STATES = 32
ERROR_FREQUENCIES = (22.0e9, 22.8e9, 23.6e9)
STEP_FREQUENCY = 22.8e9
GAIN_FREQUENCY = 23.6e9
FREQUENCY_TOLERANCE = 1e6
NAMES = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


def load_states(folder):
    """S-parameters of every code as arrays of shape (32, points)."""
    paths = [(f"code {code}", os.path.join(folder, f"sparam_{code}.txt")) for code in range(STATES)]
    frequency, sweeps = read_sweeps(paths, NAMES)
    return frequency, {name: np.array([vectors[name] for vectors in sweeps]) for name in NAMES}


def db(magnitude):
    return 20.0 * np.log10(magnitude)


def ac_figures(frequency, s):
    s21 = s["s_2_1"]
    if np.any(np.abs(s21) == 0):
        raise BenchDataError("S21 is zero at some point")
    attenuation = db(np.abs(s21[0])) - db(np.abs(s21))
    codes = np.arange(1, STATES)

    # Count steps of 0.5 to 1.5 dB at the step frequency
    step_index = nearest_index(frequency, STEP_FREQUENCY, FREQUENCY_TOLERANCE)
    steps = np.diff(attenuation[:, step_index])
    steps_ok = int(np.count_nonzero((steps >= 0.5) & (steps <= 1.5)))

    # Take errors against code 0 at each error frequency
    rms_atten, rms_phase = [], []
    for target in ERROR_FREQUENCIES:
        index = nearest_index(frequency, target, FREQUENCY_TOLERANCE)
        error_db = attenuation[1:, index] - codes
        phase_deg = np.degrees(np.angle(s21[1:, index] / s21[0, index]))
        rms_atten.append(float(np.sqrt(np.mean(error_db ** 2))))
        rms_phase.append(float(np.sqrt(np.mean(phase_deg ** 2))))
        progress("ac", f"{target / 1e9:.1f} GHz: RMS error {rms_atten[-1]:.3f} dB, {rms_phase[-1]:.2f} deg")

    gain_index = nearest_index(frequency, GAIN_FREQUENCY, FREQUENCY_TOLERANCE)
    reflection = np.maximum(np.abs(s["s_1_1"]), np.abs(s["s_2_2"]))
    return {
        "steps_ok": steps_ok,
        "range_db": float(np.min(attenuation[STATES - 1])),
        "rms_atten_db": max(rms_atten),
        "rms_phase_deg": max(rms_phase),
        "ref_gain_db": float(db(np.abs(s21[0, gain_index]))),
        "match_db": float(db(np.max(reflection))),
    }


def stability_figures(frequency, s):
    delta = s["s_1_1"] * s["s_2_2"] - s["s_1_2"] * s["s_2_1"]
    coupling = 2.0 * np.abs(s["s_1_2"] * s["s_2_1"])
    if np.any(coupling == 0):
        raise BenchDataError("S12 S21 is zero at some point, so K is not defined")
    k = (1.0 - np.abs(s["s_1_1"]) ** 2 - np.abs(s["s_2_2"]) ** 2 + np.abs(delta) ** 2) / coupling
    worst = np.unravel_index(np.argmin(k), k.shape)
    progress("stability", f"least K at code {worst[0]}, {frequency[worst[1]] / 1e9:.2f} GHz")
    return {"k_min": float(np.min(k)), "delta_max": float(np.max(np.abs(delta)))}


def state_table(frequency, s):
    """Rows of code, attenuation, step and phase error at 22.8 GHz, and worst match over the band."""
    index = nearest_index(frequency, STEP_FREQUENCY, FREQUENCY_TOLERANCE)
    s21 = s["s_2_1"]
    if np.any(np.abs(s21) == 0):
        raise BenchDataError("S21 is zero at some point")
    attenuation = db(np.abs(s21[0, index])) - db(np.abs(s21[:, index]))
    phase = np.degrees(np.angle(s21[:, index] / s21[0, index]))
    rows = []
    for code in range(STATES):
        step = attenuation[code] - attenuation[code - 1] if code else 0.0
        rows.append((code, float(attenuation[code]), float(step), float(phase[code]),
                     float(db(np.max(np.abs(s["s_1_1"][code])))), float(db(np.max(np.abs(s["s_2_2"][code]))))))
    return rows


def print_table(rows):
    print("| Code | Attenuation (dB) | Step (dB) | Phase error (deg) | S11 worst (dB) | S22 worst (dB) |")
    print("|---|---|---|---|---|---|")
    for code, attenuation, step, phase, s11, s22 in rows:
        print(f"| {code} | {attenuation:.2f} | {step:.2f} | {phase:.2f} | {s11:.1f} | {s22:.1f} |")


def run(arguments):
    if not arguments or arguments[0] not in ("ac", "stability", "table"):
        raise BenchDataError("usage: sparams.py ac|stability|table [folder]")
    bench = arguments[0]
    folder = run_folder(arguments[1:])
    frequency, s = load_states(folder)
    progress(bench, f"read {STATES} codes, {len(frequency)} points from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")
    if bench == "table":
        print_table(state_table(frequency, s))
    else:
        report(ac_figures(frequency, s) if bench == "ac" else stability_figures(frequency, s))


if __name__ == "__main__":
    main("sparams", run)
