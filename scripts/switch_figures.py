# Figures of merit of the unit switch from the switch bench

import glob
import os

import numpy as np

from benchdata import BenchDataError, corner_order, main, nearest_index, progress, read_table, report, run_folder
from touchstone import core_netlist, run_kind

WIDTH_UM = 20.0
RON_FREQUENCY = 1e6
COFF_FREQUENCY = 22.8e9
NAMES = ("i(vson)", "i(vsoff)")


def through_current(path, name, frequency):
    """The complex current of one source at one frequency of an ac table."""
    scale, vectors = read_table(path, NAMES)
    if not np.iscomplexobj(vectors[name]):
        raise BenchDataError(f"{path}: {name} is not complex")
    index = nearest_index(scale, frequency, frequency * 1e-3)
    return scale[index], vectors[name][index]


def figures(folder):
    """On-resistance and off-capacitance from the through current of a 1 V drive at the drain.

    The source's ammeter carries the through admittance alone, so the drain's
    junction and gate capacitances to ground don't enter either figure.
    """
    low, on = through_current(os.path.join(folder, "switch_on.txt"), "i(vson)", RON_FREQUENCY)
    high, off = through_current(os.path.join(folder, "switch_off.txt"), "i(vsoff)", COFF_FREQUENCY)
    if on == 0:
        raise BenchDataError("the on switch carries no current")
    ron = float(np.real(1.0 / on))
    coff = float(np.imag(off) / (2.0 * np.pi * high))
    if ron <= 0 or coff <= 0:
        raise BenchDataError(f"Ron {ron:g} ohm or Coff {coff:g} F is not positive")
    progress("switch", f"{WIDTH_UM:g} um wide: Ron {ron:.2f} ohm at {low / 1e6:g} MHz, "
                       f"Coff {coff * 1e15:.2f} fF at {high / 1e9:g} GHz")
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
    folders = sorted((path for path in glob.glob(os.path.join(root, "spec", "switch", "*")) if os.path.isdir(path)),
                     key=lambda path: corner_order(os.path.basename(path)))
    if not folders:
        raise BenchDataError(f"{root} holds no spec/switch/CORNER folder")
    rows = [(os.path.basename(folder), gate_level(folder), figures(folder)) for folder in folders]
    print("| Corner | VG (V) | Ron (ohm um) | Coff (fF/um) | Ron Coff (fs) | 1/(2 pi Ron Coff) (THz) |")
    print("|---|---|---|---|---|---|")
    for corner, gate, values in rows:
        print(f"| {corner} | {gate:.3f} | {values['ron_ohm_um']:.0f} | "
              f"{values['coff_ff_um']:.3f} | {values['ron_coff_fs']:.0f} | {values['cutoff_thz']:.2f} |")
    cores = sorted({core_netlist(folder) for folder in folders})
    print(f"\nsg13_lv_nmos, {WIDTH_UM / 2:.0f} fingers of 2 um, l = 0.13 um, body at VSS, gate fed through 5 kohm. "
          f"Ron at {RON_FREQUENCY / 1e6:g} MHz with the gate at VG and the channel at 0 V, "
          f"Coff at {COFF_FREQUENCY / 1e9:g} GHz with the gate at 0 V "
          f"({run_kind(root)} in {root}, VG from the chain with the {' and '.join(cores)} core).")


def run(arguments):
    if arguments and arguments[0] == "table":
        if len(arguments) != 2:
            raise BenchDataError("usage: switch_figures.py table RUN_FOLDER")
        print_table(arguments[1])
    else:
        report(figures(run_folder(arguments)))


if __name__ == "__main__":
    main("switch", run)
