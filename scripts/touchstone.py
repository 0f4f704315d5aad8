# Touchstone files of the ac bench's states

import glob
import os
import re

import numpy as np

from benchdata import BenchDataError, corner_order, main, progress
from sparams import NAMES, STATES, load_states

OPTION_LINE = "# GHZ S RI R 50"
EXTRACTED_MARK = "kvga_att_core, extracted by "


def run_kind(root):
    """Which signoff command left a run folder: only signoff run writes report.json."""
    return "signoff run" if os.path.isfile(os.path.join(root, "report.json")) else "signoff sim"


def core_netlist(corner_folder):
    """Whether the run simulated the drawn core's extraction or its schematic."""
    path = os.path.join(corner_folder, "cells.spice")
    if not os.path.isfile(path):
        raise BenchDataError(f"{path} is missing")
    with open(path) as handle:
        text = handle.read()
    if EXTRACTED_MARK in text:
        return "extracted"
    if ".subckt kvga_att_core " in text:
        return "schematic"
    raise BenchDataError(f"{path} holds no kvga_att_core")


def write_touchstone(path, frequency, s, comments=()):
    """Write one state as Touchstone 1.1: frequency in GHz, then S11 S21 S12 S22 as real and imaginary pairs."""
    rows = np.column_stack([frequency / 1e9] + [part for name in NAMES for part in (s[name].real, s[name].imag)])
    with open(path, "w") as handle:
        for comment in comments:
            handle.write(f"! {comment}\n")
        handle.write(OPTION_LINE + "\n")
        for row in rows:
            handle.write(" ".join(repr(float(value)) for value in row) + "\n")


def read_touchstone(path):
    """Read a file written by write_touchstone.

    Returns the frequency in Hz, a dict of complex S11, S21, S12, S22 under
    the ac bench's vector names, and the comment lines.
    """
    if not os.path.isfile(path):
        raise BenchDataError(f"{path} is missing")
    comments, option, rows = [], None, []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("!", 1)[0].strip()
            if line.lstrip().startswith("!"):
                comments.append(line.lstrip()[1:].strip())
            if not text:
                continue
            if text.startswith("#"):
                if option is not None or rows:
                    raise BenchDataError(f"{path}:{number}: a second or late option line")
                option = " ".join(text.upper().split())
                continue
            try:
                values = [float(word) for word in text.split()]
            except ValueError:
                raise BenchDataError(f"{path}:{number}: can't be read as numbers") from None
            if len(values) != 9:
                raise BenchDataError(f"{path}:{number}: {len(values)} values where a 2-port line has 9")
            rows.append(values)
    if option != OPTION_LINE:
        raise BenchDataError(f"{path}: option line {option!r}, expected {OPTION_LINE!r}")
    if not rows:
        raise BenchDataError(f"{path} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchDataError(f"{path}: the frequency does not rise steadily")
    s = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(NAMES)}
    return data[:, 0] * 1e9, s, comments


def state_path(folder, code):
    return os.path.join(folder, f"kvga_code{code:02d}.s2p")


def corner_folders(root):
    """Each corner folder of the ac bench under a run folder, by corner name.

    signoff names a mismatch sample's folder CORNER_sample_N and a swept
    point's CORNER_NAME=VALUE. Those are left out, since they are no corners.
    """
    if not os.path.isdir(root):
        raise BenchDataError(f"run folder {root} does not exist")
    folders = sorted((path for path in glob.glob(os.path.join(root, "spec", "ac", "*")) if os.path.isdir(path)),
                     key=lambda path: corner_order(os.path.basename(path)))
    corners = {os.path.basename(path): path for path in folders
               if not re.search(r"_sample_\d+$|=", os.path.basename(path))}
    if len(corners) < len(folders):
        progress("touchstone", f"left out {len(folders) - len(corners)} sample or sweep folders")
    if not corners:
        raise BenchDataError(f"{root} holds no spec/ac/CORNER folder")
    return corners


def write_run(root, out):
    kind = run_kind(root)
    for corner, folder in corner_folders(root).items():
        netlist = core_netlist(folder)
        frequency, s = load_states(folder)
        target = os.path.join(out, corner)
        os.makedirs(target, exist_ok=True)
        for code in range(STATES):
            comments = (f"genkvga code {code}, corner {corner}, 50 ohm ports",
                        f"run: {kind}, {folder}",
                        f"core: {netlist}")
            write_touchstone(state_path(target, code), frequency, {name: s[name][code] for name in NAMES}, comments)
        progress("touchstone", f"{corner}: {STATES} states, {len(frequency)} points, {kind}, core {netlist}, in {target}")


def run(arguments):
    if len(arguments) != 2:
        raise BenchDataError("usage: touchstone.py RUN_FOLDER OUT_FOLDER")
    write_run(*arguments)


if __name__ == "__main__":
    main("touchstone", run)
