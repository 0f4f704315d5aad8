# Model agreement with the transistors

import os
import re
import subprocess
import sys
import time as clock

import numpy as np

from benchdata import BenchDataError, main, nearest_index, progress, read_table, report, run_folder
from envelope import CARRIER_HZ, envelope, rising_edge, window_mean
from sparams import STATES, load_states

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = ("model/kvga_model.sv", "model/kvga_model_bench.sv")
PARAMETER_FILE = "kvga_model.txt"
TRANSIENT_FILE = "transient.txt"

MODEL_FREQUENCIES = (22.0e9, 22.8e9, 23.6e9)
FREQUENCY_TOLERANCE = 1e6
SOURCE_VOLTS = 20e-3
INCIDENT_VOLTS = SOURCE_VOLTS / 2

# Stimulus of the transient, in ns
ENABLE_NS = 1.0
EDGE_NS = 0.05
WAKE_SLOT_NS = 40.0
STATE_SLOT_NS = 5.0
LEVEL_WINDOW_NS = (4.0, 4.95)
SAMPLE_STEP_NS = 0.05
LATER_CODES = tuple(range(1, STATES))

# Wake fit
FIT_FROM = 0.2
FIT_GUARD_NS = 0.1
TAU_RANGE_NS = (0.1, 1000.0)

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                        r"unable to open|undefined parameter|too (few|many) parameters|can't find", re.I | re.M)


def schedule():
    """Slots of the transient as (start, stop, code) in ns, the wake slot first."""
    slots = [(0.0, ENABLE_NS + WAKE_SLOT_NS, 0)]
    for code in LATER_CODES:
        start = slots[-1][1]
        slots.append((start, start + STATE_SLOT_NS, code))
    return slots


def level_windows(slots):
    """Window late in each slot where its level is taken, as (start, stop, code) in ns."""
    return [(stop - STATE_SLOT_NS + LEVEL_WINDOW_NS[0], stop - STATE_SLOT_NS + LEVEL_WINDOW_NS[1], code)
            for _, stop, code in slots]


def bit_sources(slots):
    """PWL sources of A[4:0] at VDD levels with 50 ps edges."""
    volts = ("0", "{vdig}")
    lines = []
    for bit in range(5):
        level = (slots[0][2] >> bit) & 1
        points = [f"0 {volts[level]}"]
        for start, _, code in slots[1:]:
            new = (code >> bit) & 1
            if new != level:
                points.append(f"{start:g}n {volts[level]} {start + EDGE_NS:g}n {volts[new]}")
                level = new
        lines.append(f"VA{bit} A{bit} 0 PWL(" + "\n+ ".join(points) + ")")
    return "\n".join(lines)


def fixture(folder):
    """The bench fixture with the project's root written in."""
    with open(os.path.join(ROOT, "benches", "kvga_fixture.inc")) as handle:
        text = handle.read().replace("$ROOT", ROOT)
    path = os.path.join(folder, "kvga_fixture.inc")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def corner_files():
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not os.path.isfile(path):
            raise BenchDataError(f"{name} does not name a file")
        paths.append(path)
    return paths


def run_ngspice(folder, name, deck):
    """Run one deck in the folder, and fail on any error in its log."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    started = clock.monotonic()
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log")) as log:
        errors = [match.group(0) for match in ERROR_LINE.finditer(log.read())]
    if done.returncode != 0 or errors:
        raise BenchDataError(f"ngspice {name} failed (exit {done.returncode}, {errors[:2]}); see {name}.log")
    progress("model", f"{name} took {(clock.monotonic() - started) / 60:.1f} minutes")


def simulate(folder):
    header, netlist = corner_files()
    cells = f".include {header}\n.include {netlist}\n.include {fixture(folder)}\n"

    # Sweep the 32 codes at the three model frequencies
    progress("model", "ac of the 32 codes at 22.0, 22.8 and 23.6 GHz")
    run_ngspice(folder, "ac", "* kvga model: S-parameters of the 32 states\n"
                f".control\nset code_sweep = ( lin 3 22.0g 23.6g )\n.endc\n{cells}"
                "XPORTS VCC VDD kvga_ports\n.end\n")

    # Wake at code 0, then a slot for each other code
    slots = schedule()
    stop = slots[-1][1]
    progress("model", f"transient to {stop:g} ns: wake at code 0, then {len(LATER_CODES)} codes of {STATE_SLOT_NS:g} ns")
    run_ngspice(folder, "transient", "* kvga model: wake and the 32 states at 22.8 GHz\n" + cells +
                f"VEN EN 0 PWL(0 0 {ENABLE_NS:g}n 0 {ENABLE_NS + EDGE_NS:g}n {{vdig}})\n"
                f"VRF RFSOURCE 0 SIN(0 {SOURCE_VOLTS:g} {CARRIER_HZ:g})\n"
                f"{bit_sources(slots)}\n"
                "XCH RFSOURCE RFOUT A0 A1 A2 A3 A4 EN VCC VDD kvga_channel\n"
                ".option method=trap\n"
                ".control\nsave en rfout\n"
                f"tran 1p {stop:g}n 0 1p\n"
                f"set wr_singlescale\nset wr_vecnames\nwrdata {TRANSIENT_FILE} v(en) v(rfout)\n"
                ".endc\n.end\n")


def fit_residual(time, amplitude, tau):
    """Least squares of amplitude = a - b exp(-time / tau) for one tau."""
    basis = np.column_stack((np.ones_like(time), -np.exp(-time / tau)))
    (a, b), *_ = np.linalg.lstsq(basis, amplitude, rcond=None)
    return float(np.sum((basis @ (a, b) - amplitude) ** 2)), a, b


def fit_wake(time, amplitude, edge, stop):
    """Time constant and delay, in s, of the envelope's rise from the enable edge to stop."""
    inside = (time >= edge) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise BenchDataError("too few envelope samples in the wake slot")
    since, rising = time[inside] - edge, amplitude[inside]
    final = rising[-1]
    if final <= 0:
        raise BenchDataError("the output is zero at the end of the wake slot")
    start = np.nonzero(rising >= FIT_FROM * final)[0][0]
    since, rising = since[start:], rising[start:]
    if len(since) < 10:
        raise BenchDataError("the wake rises too late in its slot to be fitted")

    # Search log tau, then refine by golden section
    low, high = np.log(TAU_RANGE_NS[0] * 1e-9), np.log(TAU_RANGE_NS[1] * 1e-9)
    grid = np.linspace(low, high, 200)
    best = int(np.argmin([fit_residual(since, rising, np.exp(value))[0] for value in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if fit_residual(since, rising, np.exp(left))[0] < fit_residual(since, rising, np.exp(right))[0]:
            high = right
        else:
            low = left
    tau = float(np.exp((low + high) / 2))
    if not TAU_RANGE_NS[0] * 1e-9 < tau < TAU_RANGE_NS[1] * 1e-9:
        raise BenchDataError(f"the wake time constant {tau * 1e9:.3g} ns lies at the end of its search range")
    _, a, b = fit_residual(since, rising, tau)
    if a <= 0 or b <= 0:
        raise BenchDataError("the wake does not rise towards a positive level")
    return tau, tau * np.log(b / a)


def parameter_rows(folder):
    """S21 of each code at the three model frequencies, from the ac run."""
    frequency, s = load_states(folder)
    columns = [nearest_index(frequency, target, FREQUENCY_TOLERANCE) for target in MODEL_FREQUENCIES]
    return s["s_2_1"][:, columns]


def write_parameters(path, tau, delay, gains):
    with open(path, "w") as handle:
        handle.write(f"{tau * 1e9:.6g} {delay * 1e9:.6g}\n")
        for code, row in enumerate(gains):
            handle.write(f"{code} " + " ".join(f"{value.real:.8e} {value.imag:.8e}" for value in row) + "\n")


def sample_times(windows):
    times = []
    for start, stop, _ in windows:
        count = int(round((stop - start) / SAMPLE_STEP_NS))
        times.append(start + SAMPLE_STEP_NS * np.arange(count + 1))
    return times


def run_model(folder, parameters, slots, edge_ns, times, frequency=CARRIER_HZ):
    """Run the model in Icarus on the transient's stimulus, and return its amplitude at the times."""
    stimulus = os.path.join(folder, "model_stimulus.txt")
    flat = np.concatenate(times)
    with open(stimulus, "w") as handle:
        handle.write(f"{frequency:.6e} {INCIDENT_VOLTS:.6e} {edge_ns:.6f}\n{len(slots)}\n")
        handle.writelines(f"{start:.6f} {code}\n" for start, _, code in slots)
        handle.write(f"{len(flat)}\n")
        handle.writelines(f"{value:.6f}\n" for value in flat)

    # Compile with the parameter file, then run
    program = os.path.join(folder, "kvga_model_bench.vvp")
    output = os.path.join(folder, "model_output.txt")
    if os.path.exists(output):
        os.remove(output)
    commands = (["iverilog", "-g2012", "-Wall", f'-DKVGA_MODEL_PARAMETERS="{os.path.abspath(parameters)}"',
                 "-s", "kvga_model_bench", "-o", program] + [os.path.join(ROOT, name) for name in MODEL_SOURCES],
                ["vvp", "-n", program, f"+stimulus={stimulus}", f"+output={output}"])
    for command in commands:
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchDataError(f"{os.path.basename(command[0])} failed: {(done.stdout + done.stderr).strip()[:400]}")
    return read_model_output(output, flat)


def read_model_output(path, times):
    """Model amplitudes, checked against the sample times that were asked for."""
    if not os.path.isfile(path):
        raise BenchDataError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchDataError(f"{path} can't be read as numbers: {error}") from None
    if data.shape != (len(times), 2) or not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path} holds {data.shape[0]} rows of {data.shape[1] if data.size else 0}, "
                             f"not {len(times)} rows of time and amplitude")
    if np.any(np.abs(data[:, 0] - times) > 1e-3):
        raise BenchDataError(f"{path} was sampled at other times than were asked for")
    return data[:, 1]


def worst_error(model_db, transistor_db):
    """Largest |model - transistors| in dB, and its index."""
    errors = np.abs(np.asarray(model_db) - np.asarray(transistor_db))
    worst = int(np.argmax(errors))
    return float(errors[worst]), worst


def measure(folder):
    slots = schedule()
    stop = slots[-1][1]
    gains = parameter_rows(folder)
    progress("model", f"code 0 S21 at 22.8 GHz {20 * np.log10(abs(gains[0, 1])):.2f} dB, "
                      f"code 31 {20 * np.log10(abs(gains[31, 1])):.2f} dB")

    # Envelope of the transistors' output
    time, vectors = read_table(os.path.join(folder, TRANSIENT_FILE), ("v(en)", "v(rfout)"))
    if time[-1] < (stop - 0.01) * 1e-9:
        raise BenchDataError(f"the transient ends at {time[-1] * 1e9:.2f} ns, before {stop:g} ns")
    edge = rising_edge(time, vectors["v(en)"])
    expected = (ENABLE_NS + EDGE_NS / 2) * 1e-9
    if abs(edge - expected) > 0.01e-9:
        raise BenchDataError(f"the enable edge is at {edge * 1e9:.3f} ns, the stimulus puts it at {expected * 1e9:.3f} ns")
    envelope_time, amplitude = envelope(time, vectors["v(rfout)"])

    # Fit the wake and write the parameter file
    tau, delay = fit_wake(envelope_time, amplitude, edge, (slots[0][1] - FIT_GUARD_NS) * 1e-9)
    progress("model", f"wake_tau {tau * 1e9:.3f} ns, wake_delay {delay * 1e9:.3f} ns after the enable edge")
    parameters = os.path.join(folder, PARAMETER_FILE)
    write_parameters(parameters, tau, delay, gains)

    # Levels late in each slot, transistors and model
    windows = level_windows(slots)
    times = sample_times(windows)
    model = run_model(folder, parameters, slots, edge * 1e9, times)
    transistor_db, model_db, codes = [], [], []
    offset = 0
    for (start, stop, code), sampled in zip(windows, times):
        level = window_mean(envelope_time, amplitude, start * 1e-9, stop * 1e-9)
        modelled = float(np.mean(model[offset:offset + len(sampled)]))
        offset += len(sampled)
        if level <= 0 or modelled <= 0:
            raise BenchDataError(f"code {code}: zero output")
        transistor_db.append(20 * np.log10(level / INCIDENT_VOLTS))
        model_db.append(20 * np.log10(modelled / INCIDENT_VOLTS))
        codes.append(code)
        progress("model", f"code {code:2d}: transistors {transistor_db[-1]:7.3f} dB, model {model_db[-1]:7.3f} dB")
    if sorted(codes) != list(range(STATES)):
        raise BenchDataError("the transient does not hold every code once")
    error, worst = worst_error(model_db, transistor_db)
    progress("model", f"worst at code {codes[worst]}")
    report({"gain_error_db": error, "wake_tau_ns": tau * 1e9, "wake_delay_ns": delay * 1e9})


def run(arguments):
    if arguments and arguments[0] == "measure":
        measure(run_folder(arguments[1:]))
        return
    folder = run_folder(arguments)
    simulate(folder)
    measure(folder)


if __name__ == "__main__":
    main("model", run)
