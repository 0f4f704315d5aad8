# Model agreement with the transistors

import os
import re
import subprocess
import sys
import time as clock

import numpy as np

from benchdata import BenchDataError, main, nearest_index, progress, read_table, report, run_folder
from envelope import CARRIER_HZ, envelope, window_mean
from sparams import STATES, load_states

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_SOURCES = ("model/kvga_model.sv", "model/kvga_model_bench.sv")
PARAMETER_FILE = "kvga_model.txt"
TRANSIENT_FILE = "transient.txt"

MODEL_FREQUENCIES = (22.0e9, 22.8e9, 23.6e9)
FREQUENCY_TOLERANCE = 1e6
# -40 dBm available, the level that the p1db bench takes as linear
SOURCE_VOLTS = 2 * (2 * 50 * 1e-7) ** 0.5
INCIDENT_VOLTS = SOURCE_VOLTS / 2

# Stimulus of the transient, in ns
# The walk starts from the enabled operating point and takes the codes in Gray order,
# so one bit changes a slot. A change of a pi bit (A3, A4) gets a longer slot, because
# code 16 still moves 0.03 dB/ns at the end of 5 ns.
EDGE_NS = 0.05
SLOT_NS = 3.0
PI_SLOT_NS = 5.0
PI_BITS = 0b11000
LEVEL_WINDOW_NS = (1.0, 0.05)
SAMPLE_STEP_NS = 0.05

# Enable time that tells the model's bench to start at the enabled operating point
FROM_OPERATING_POINT = -1.0

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                        r"unable to open|undefined parameter|too (few|many) parameters|can't find", re.I | re.M)


def gray_codes():
    return [index ^ (index >> 1) for index in range(STATES)]


def schedule():
    """Slots of the transient as (start, stop, code) in ns, code 0 first."""
    slots, previous = [], 0
    for code in gray_codes():
        start = slots[-1][1] if slots else 0.0
        length = PI_SLOT_NS if (code ^ previous) & PI_BITS else SLOT_NS
        slots.append((start, start + length, code))
        previous = code
    return slots


def level_windows(slots):
    """Window at the end of each slot where its level is taken, as (start, stop, code) in ns."""
    return [(stop - LEVEL_WINDOW_NS[0], stop - LEVEL_WINDOW_NS[1], code) for _, stop, code in slots]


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
    # Take the fixture first, so the corner's parameters override its defaults
    cells = f".include {fixture(folder)}\n.include {header}\n.include {netlist}\n"

    # Sweep the 32 codes at the three model frequencies
    progress("model", "ac of the 32 codes at 22.0, 22.8 and 23.6 GHz")
    run_ngspice(folder, "ac", "* kvga model: S-parameters of the 32 states\n"
                f".control\nset code_sweep = ( lin 3 22.0g 23.6g )\n.endc\n{cells}"
                "XPORTS VCC VDD kvga_ports\n.end\n")

    # Walk the codes from the enabled operating point
    slots = schedule()
    stop = slots[-1][1]
    progress("model", f"transient to {stop:g} ns: {len(slots)} codes in Gray order from the enabled operating point")
    run_ngspice(folder, "transient", "* kvga model: the 32 states at 22.8 GHz\n" + cells +
                "VEN EN 0 {vdig}\n"
                f"VRF RFSOURCE 0 SIN(0 {SOURCE_VOLTS:g} {CARRIER_HZ:g})\n"
                f"{bit_sources(slots)}\n"
                "XCH RFSOURCE RFOUT A0 A1 A2 A3 A4 EN VCC VDD kvga_channel\n"
                ".option method=trap\n"
                ".control\nsave rfout\n"
                f"tran 1p {stop:g}n 0 1p\n"
                f"set wr_singlescale\nset wr_vecnames\nwrdata {TRANSIENT_FILE} v(rfout)\n"
                ".endc\n.end\n")


def parameter_rows(folder):
    """S21 of each code at the three model frequencies, from the ac run."""
    frequency, s = load_states(folder)
    columns = [nearest_index(frequency, target, FREQUENCY_TOLERANCE) for target in MODEL_FREQUENCIES]
    return s["s_2_1"][:, columns]


def write_parameters(path, gains):
    """Parameter file of the gains, with no wake, because the walk starts enabled."""
    with open(path, "w") as handle:
        handle.write("0 0\n")
        for code, row in enumerate(gains):
            handle.write(f"{code} " + " ".join(f"{value.real:.8e} {value.imag:.8e}" for value in row) + "\n")


def sample_times(windows):
    times = []
    for start, stop, _ in windows:
        count = int(round((stop - start) / SAMPLE_STEP_NS))
        times.append(start + SAMPLE_STEP_NS * np.arange(count + 1))
    return times


def run_model(folder, parameters, slots, enable_ns, times, frequency=CARRIER_HZ):
    """Run the model in Icarus on the transient's stimulus, and return its amplitude at the times.

    A negative enable time starts the model enabled, at its operating point."""
    stimulus = os.path.join(folder, "model_stimulus.txt")
    flat = np.concatenate(times)
    with open(stimulus, "w") as handle:
        handle.write(f"{frequency:.6e} {INCIDENT_VOLTS:.6e} {enable_ns:.6f}\n{len(slots)}\n")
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
    time, vectors = read_table(os.path.join(folder, TRANSIENT_FILE), ("v(rfout)",))
    if time[-1] < (stop - 0.01) * 1e-9:
        raise BenchDataError(f"the transient ends at {time[-1] * 1e9:.2f} ns, before {stop:g} ns")
    envelope_time, amplitude = envelope(time, vectors["v(rfout)"])
    parameters = os.path.join(folder, PARAMETER_FILE)
    write_parameters(parameters, gains)

    # Levels late in each slot, transistors and model
    windows = level_windows(slots)
    times = sample_times(windows)
    model = run_model(folder, parameters, slots, FROM_OPERATING_POINT, times)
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
    report({"gain_error_db": error})


def run(arguments):
    if arguments and arguments[0] == "measure":
        measure(run_folder(arguments[1:]))
        return
    folder = run_folder(arguments)
    simulate(folder)
    measure(folder)


if __name__ == "__main__":
    main("model", run)
