# Noise figure of the noise bench

import glob
import os

import numpy as np

from benchdata import BenchDataError, corner_order, main, nearest_index, progress, read_table, report, run_folder
from touchstone import core_netlist, run_kind

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 50.0
CODES = (0, 31)
FREQUENCIES = (22.0e9, 22.8e9, 23.6e9)
FREQUENCY_TOLERANCE = 1e6
NAMES = ("inoise_spectrum", "onoise_spectrum")


def noise_figure_db(inoise):
    """Noise figure from the input-referred noise density (V per root Hz) of a noiseless 50 ohm source.

    The bench's source resistor is noiseless, so the input noise holds the
    chain's own noise alone, and the source's share at 290 K is added here.
    """
    return 10.0 * np.log10(1.0 + inoise ** 2 / (4.0 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS))


def label(frequency):
    return f"{frequency / 1e9:.1f}".replace(".", "p")


def figures(folder):
    """Noise figure of each code at each frequency, and the gain from source to load."""
    result = {}
    for code in CODES:
        frequency, vectors = read_table(os.path.join(folder, f"noise_{code}.txt"), NAMES)
        inoise, onoise = vectors["inoise_spectrum"], vectors["onoise_spectrum"]
        if np.iscomplexobj(inoise) or np.any(inoise <= 0) or np.any(onoise <= 0):
            raise BenchDataError(f"noise_{code}.txt holds a density that is not a positive number")
        for target in FREQUENCIES:
            index = nearest_index(frequency, target, FREQUENCY_TOLERANCE)
            result[f"nf{code}_{label(target)}_db"] = float(noise_figure_db(inoise[index]))
        # Twice the load voltage over the source voltage is S21 between 50 ohm ports
        middle = nearest_index(frequency, FREQUENCIES[1], FREQUENCY_TOLERANCE)
        result[f"gain{code}_{label(FREQUENCIES[1])}_db"] = float(20.0 * np.log10(2.0 * onoise[middle] / inoise[middle]))
        progress("noise", f"code {code}: " + ", ".join(
            f"{result[f'nf{code}_{label(target)}_db']:.2f} dB at {target / 1e9:.1f} GHz" for target in FREQUENCIES))
    return result


def print_table(root):
    folders = sorted((path for path in glob.glob(os.path.join(root, "spec", "noise", "*")) if os.path.isdir(path)),
                     key=lambda path: corner_order(os.path.basename(path)))
    if not folders:
        raise BenchDataError(f"{root} holds no spec/noise/CORNER folder")
    rows = [(os.path.basename(folder), figures(folder)) for folder in folders]
    heads = [f"NF code {code}, {target / 1e9:.1f} GHz (dB)" for code in CODES for target in FREQUENCIES]
    print("| Corner | " + " | ".join(heads) + " | Gain code 0, 22.8 GHz (dB) |")
    print("|---" * (len(heads) + 2) + "|")
    for corner, values in rows:
        cells = [f"{values[f'nf{code}_{label(target)}_db']:.2f}" for code in CODES for target in FREQUENCIES]
        print(f"| {corner} | " + " | ".join(cells) + f" | {values['gain0_22p8_db']:.2f} |")
    cores = sorted({core_netlist(folder) for folder in folders})
    print(f"\nEstimated from ngspice .noise of the linearised chain with noiseless 50 ohm terminations, "
          f"the source taken at 290 K ({run_kind(root)} in {root}, {' and '.join(cores)} core).")


def run(arguments):
    if arguments and arguments[0] == "table":
        if len(arguments) != 2:
            raise BenchDataError("usage: noise_figure.py table RUN_FOLDER")
        print_table(arguments[1])
    else:
        report(figures(run_folder(arguments)))


if __name__ == "__main__":
    main("noise", run)
