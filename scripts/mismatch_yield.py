# Mismatch yield of the ac bench

import contextlib
import io
import math
import os
import re
import sys

import numpy as np

from benchdata import BenchDataError, main, progress
from sparams import ac_figures, load_states

# Rows steps, atten_range, rms_atten_error, rms_phase_error (and its mismatch row),
# ref_gain and match of the specification, as (figure, bound, limit)
LIMITS = (
    ("steps_ok", "min", 31),
    ("range_db", "min", 30),
    ("rms_atten_db", "max", 0.5),
    ("rms_phase_deg", "max", 5),
    ("ref_gain_db", "min", 3),
    ("match_db", "max", -8),
)
SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")


def sample_folders(folder, count):
    """Map sample number to run folder for samples 1 to count of one corner."""
    bench_folder = os.path.join(folder, "spec", "ac")
    if not os.path.isdir(bench_folder):
        raise BenchDataError(f"{bench_folder} does not exist")
    found, corners = {}, set()
    for name in os.listdir(bench_folder):
        match = SAMPLE_FOLDER.match(name)
        if match and os.path.isdir(os.path.join(bench_folder, name)):
            corners.add(match[1])
            found[int(match[2])] = os.path.join(bench_folder, name)
    if len(corners) > 1:
        raise BenchDataError(f"samples of more than one corner: {', '.join(sorted(corners))}")
    missing = [number for number in range(1, count + 1) if number not in found]
    if missing:
        shown = ", ".join(map(str, missing[:10])) + (" and more" if len(missing) > 10 else "")
        raise BenchDataError(f"{len(missing)} of {count} sample folders are missing: {shown}")
    return {number: found[number] for number in range(1, count + 1)}


def misses(figures):
    """Names of the figures that break their limit."""
    missed = []
    for name, bound, limit in LIMITS:
        value = figures[name]
        if not math.isfinite(value) or (value < limit if bound == "min" else value > limit):
            missed.append(name)
    return missed


def summary(samples):
    """Mean, sigma, worst value and worst sample of each figure over the samples."""
    numbers = sorted(samples)
    rows = {}
    for name, bound, _ in LIMITS:
        values = np.array([samples[number][name] for number in numbers], dtype=float)
        index = int(np.argmin(values) if bound == "min" else np.argmax(values))
        rows[name] = (float(np.mean(values)), float(np.std(values, ddof=1)), float(values[index]), numbers[index])
    return rows


def read_samples(folders):
    """ac figures of every sample, read with the bench's own measurement."""
    samples = {}
    for number, path in folders.items():
        # Keep ac_figures' per-frequency lines out of the log, because 300 samples would bury the summary
        with contextlib.redirect_stdout(io.StringIO()):
            figures = ac_figures(*load_states(path))
        samples[number] = figures
    return samples


def check_spread(samples):
    """Fail when two samples read exactly alike, since the mismatch then did not reach them."""
    seen = {}
    for number in sorted(samples):
        key = tuple(samples[number][name] for name, _, _ in LIMITS)
        if key in seen:
            raise BenchDataError(f"samples {seen[key]} and {number} give the same figures")
        seen[key] = number


def print_report(samples, rows, failing):
    print("| Figure | Limit | Mean | Sigma | Worst | Worst sample |")
    print("|---|---|---|---|---|---|")
    for name, bound, limit in LIMITS:
        mean, sigma, worst, number = rows[name]
        print(f"| {name} | {bound} {limit:g} | {mean:.4g} | {sigma:.3g} | {worst:.4g} | {number} |")
    print()
    if failing:
        names = [name for name, _, _ in LIMITS]
        print("| Sample | " + " | ".join(names) + " | Missed |")
        print("|---" * (len(names) + 2) + "|")
        for number in failing:
            values = " | ".join(f"{samples[number][name]:.4g}" for name in names)
            print(f"| {number} | {values} | {', '.join(misses(samples[number]))} |")
    else:
        print("Every sample meets every ac row.")
    print()

    # Print the figures
    print(f"samples = {len(samples)}")
    print(f"passed = {len(samples) - len(failing)}")
    print(f"yield = {(len(samples) - len(failing)) / len(samples):.6g}")
    for name, _, _ in LIMITS:
        mean, sigma, worst, number = rows[name]
        print(f"{name}_mean = {mean:.6g}")
        print(f"{name}_sigma = {sigma:.6g}")
        print(f"{name}_worst = {worst:.6g}")
        print(f"{name}_worst_sample = {number}")
    for number in failing:
        print(f"failed_sample = {number}")


def run(arguments):
    if len(arguments) != 2 or not arguments[1].isdigit() or int(arguments[1]) < 2:
        raise BenchDataError("usage: mismatch_yield.py SIM_FOLDER SAMPLES (at least 2)")
    folder, count = arguments[0], int(arguments[1])

    # Read every sample
    folders = sample_folders(folder, count)
    progress("mismatch_yield", f"reading {count} samples under {os.path.join(folder, 'spec', 'ac')}")
    samples = read_samples(folders)
    check_spread(samples)

    # Judge each sample against every ac row
    failing = []
    for number in sorted(samples):
        missed = misses(samples[number])
        if missed:
            failing.append(number)
            progress("mismatch_yield", f"sample {number} misses {', '.join(missed)}")
    progress("mismatch_yield", f"{count - len(failing)} of {count} samples meet every ac row")
    print_report(samples, summary(samples), failing)


if __name__ == "__main__":
    main("mismatch_yield", run)
