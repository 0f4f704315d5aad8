# Figures of merit of the unit switch from the switch bench

import glob
import os

import numpy as np

from benchdata import BenchDataError, main, nearest_index, progress, read_table, report, run_folder

WIDTH_UM = 20.0
RON_FREQUENCY = 1e6
COFF_FREQUENCY = 22.8e9
FREQUENCY_TOLERANCE = 1e3
NAMES = ("i(vson)", "i(vsoff)")


def figures(folder):
    """On-resistance and off-capacitance from the through current of a 1 V drive at the drain.

    The source's ammeter carries the through admittance alone, so the drain's
    junction and gate capacitances to ground don't enter either figure.
    """
    frequency, vectors = read_table(os.path.join(folder, "switch.txt"), NAMES)
    on, off = vectors["i(vson)"], vectors["i(vsoff)"]
    if not (np.iscomplexobj(on) and np.iscomplexobj(off)):
        raise BenchDataError("switch.txt holds no complex currents")
    low = nearest_index(frequency, RON_FREQUENCY, FREQUENCY_TOLERANCE)
    high = nearest_index(frequency, COFF_FREQUENCY, FREQUENCY_TOLERANCE * 1e3)
    if on[low] == 0:
        raise BenchDataError("the on switch carries no current")
    ron = float(np.real(1.0 / on[low]))
    coff = float(np.imag(off[high]) / (2.0 * np.pi * frequency[high]))
    if ron <= 0 or coff <= 0:
        raise BenchDataError(f"Ron {ron:g} ohm or Coff {coff:g} F is not positive")
    progress("switch", f"{WIDTH_UM:g} um wide: Ron {ron:.2f} ohm at {frequency[low] / 1e6:g} MHz, "
                       f"Coff {coff * 1e15:.2f} fF at {frequency[high] / 1e9:g} GHz")
    return {
        "ron_ohm_um": ron * WIDTH_UM,
        "coff_ff_um": coff * 1e15 / WIDTH_UM,
        "ron_coff_fs": ron * coff * 1e15,
        "cutoff_thz": 1.0 / (2.0 * np.pi * ron * coff) / 1e12,
    }


def gate_level(folder):
    """The VG level that the switch bench printed."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise BenchDataError(f"{path} is missing")
    with open(path) as handle:
        found = [line.split("=", 1)[1] for line in handle if line.split("=", 1)[0].strip() == "vg_v"]
    if len(found) != 1:
        raise BenchDataError(f"{path} holds {len(found)} vg_v lines, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchDataError(f"{path}: vg_v {found[0].strip()!r} is not a number") from None
    if not 0 < value < 2:
        raise BenchDataError(f"{path}: vg_v {value} V is not a gate level")
    return value


def print_table(root):
    folders = sorted(path for path in glob.glob(os.path.join(root, "spec", "switch", "*")) if os.path.isdir(path))
    if not folders:
        raise BenchDataError(f"{root} holds no spec/switch/CORNER folder")
    print("| Corner | VG (V) | Ron (ohm um) | Coff (fF/um) | Ron Coff (fs) | 1/(2 pi Ron Coff) (THz) |")
    print("|---|---|---|---|---|---|")
    for folder in folders:
        values = figures(folder)
        print(f"| {os.path.basename(folder)} | {gate_level(folder):.3f} | {values['ron_ohm_um']:.0f} | "
              f"{values['coff_ff_um']:.3f} | {values['ron_coff_fs']:.0f} | {values['cutoff_thz']:.2f} |")


def run(arguments):
    if arguments and arguments[0] == "table":
        if len(arguments) != 2:
            raise BenchDataError("usage: switch_figures.py table RUN_FOLDER")
        print_table(arguments[1])
    else:
        report(figures(run_folder(arguments)))


if __name__ == "__main__":
    main("switch", run)
