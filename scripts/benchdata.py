# Bench data reading

import math
import os
import sys

import numpy as np


class BenchDataError(Exception):
    pass


def run_folder(arguments):
    """The folder named on the command line, else the signoff run folder."""
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchDataError("no run folder given and SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise BenchDataError(f"run folder {folder} does not exist")
    return folder


def read_table(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of the named vectors. A name that appears
    twice in the header is complex (real and imaginary columns).
    """
    if not os.path.isfile(path):
        raise BenchDataError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchDataError(f"{path} can't be read as numbers: {error}") from None
    if data.size == 0:
        raise BenchDataError(f"{path} holds no data")
    if data.shape[1] != len(header):
        raise BenchDataError(f"{path} has {data.shape[1]} columns, the header has {len(header)}")
    if not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path} holds a value that is not finite")

    # Map the header names to columns
    scale = data[:, 0]
    vectors = {}
    for name in names:
        columns = [index for index, word in enumerate(header) if word.lower() == name.lower()]
        if len(columns) == 1:
            vectors[name] = data[:, columns[0]]
        elif len(columns) == 2:
            vectors[name] = data[:, columns[0]] + 1j * data[:, columns[1]]
        else:
            raise BenchDataError(f"{path} has no column {name}")
    if np.any(np.diff(scale) <= 0):
        raise BenchDataError(f"{path}: the scale does not rise steadily")
    return scale, vectors


def read_sweeps(paths, names):
    """Read S-parameter sweeps that must share one frequency scale.

    Returns the scale and, for each path in order, its dict of complex vectors.
    """
    frequency, sweeps = None, []
    for label, path in paths:
        scale, vectors = read_table(path, names)
        if frequency is None:
            frequency = scale
        elif len(scale) != len(frequency) or np.any(np.abs(scale - frequency) > 1.0):
            raise BenchDataError(f"{label} was swept at other frequencies than {paths[0][0]}")
        for name in names:
            if not np.iscomplexobj(vectors[name]):
                raise BenchDataError(f"{label}: {name} is not complex")
        sweeps.append(vectors)
    return frequency, sweeps


def nearest_index(scale, value, tolerance):
    """Index of the scale point at value, which must lie within tolerance."""
    index = int(np.argmin(np.abs(scale - value)))
    if abs(scale[index] - value) > tolerance:
        raise BenchDataError(f"no point within {tolerance:g} of {value:g}")
    return index


def corner_order(name):
    """Sort key that puts the locked corners first, in the specification's order."""
    locked = ("tt", "ss_hot", "ss_cold", "ff_cold")
    return (locked.index(name), "") if name in locked else (len(locked), name)


def progress(tool, text):
    print(f"{tool}: {text}", flush=True)


def report(figures):
    """Print every figure, or none if any is not a finite number."""
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise BenchDataError(f"{name} is not a finite number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(tool, function):
    """Run a measurement, and exit non-zero with no figure if it fails."""
    try:
        function(sys.argv[1:])
    except (BenchDataError, OSError) as error:
        print(f"{tool} failed: {error}", file=sys.stderr)
        sys.exit(1)
