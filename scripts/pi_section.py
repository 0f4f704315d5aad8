# Pi section figures and tables

import os

import numpy as np

from benchdata import BenchDataError, corner_order, main, nearest_index, progress, read_sweeps, report, run_folder
from sparams import db, load_states, state_table

STEP_FREQUENCY = 22.8e9
BAND_EDGES = (22.0e9, 23.6e9)
FREQUENCY_TOLERANCE = 1e6
STATES = ("reference", "attenuating")
NAMES = ("s_1_1", "s_2_1", "s_2_2", "s_3_3", "s_4_3", "s_4_4")

# Through and reflection vectors of each section, ports 1-2 and 3-4
SECTIONS = {8: ("s_2_1", ("s_1_1", "s_2_2")), 16: ("s_4_3", ("s_3_3", "s_4_4"))}
PI_CODES = (8, 16)


def load_section(folder):
    """Frequency and the vectors of both states from a section run."""
    paths = [(f"the {state} state", os.path.join(folder, f"section_{state}.txt")) for state in STATES]
    frequency, sweeps = read_sweeps(paths, NAMES)
    return frequency, dict(zip(STATES, sweeps))


def section_figures(frequency, states):
    """Loss and phase step of each section at the band centre, their spread over the band, worst match."""
    centre = nearest_index(frequency, STEP_FREQUENCY, FREQUENCY_TOLERANCE)
    low, high = (nearest_index(frequency, edge, FREQUENCY_TOLERANCE) for edge in BAND_EDGES)
    band = slice(low, high + 1)
    figures = {}
    for bit, (through, reflections) in SECTIONS.items():
        reference = states["reference"][through]
        attenuating = states["attenuating"][through]
        if np.any(np.abs(reference) == 0) or np.any(np.abs(attenuating) == 0):
            raise BenchDataError(f"the {bit} dB section's through term is zero at some point")
        loss = db(np.abs(reference)) - db(np.abs(attenuating))
        step = np.degrees(np.angle(attenuating / reference))
        reflection = max(float(np.max(np.abs(states[state][name][band])))
                         for state in STATES for name in reflections)
        figures[f"bit{bit}_db"] = float(loss[centre])
        figures[f"step{bit}_deg"] = float(step[centre])
        figures[f"span{bit}_db"] = float(np.ptp(loss[band]))
        figures[f"span{bit}_deg"] = float(np.ptp(step[band]))
        figures[f"insertion{bit}_db"] = float(-db(np.abs(reference[centre])))
        figures[f"match{bit}_db"] = float(db(reflection))
        progress("section", f"{bit} dB: {loss[centre]:.3f} dB, step {step[centre]:+.2f} deg at 22.8 GHz, "
                 f"{np.ptp(step[band]):.2f} deg across the band")
    return figures


def corners(root, bench):
    """Corner folders of one bench in a run folder, locked corners first."""
    folder = os.path.join(root, "spec", bench)
    if not os.path.isdir(folder):
        raise BenchDataError(f"{folder} is missing")
    names = sorted((name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name))),
                   key=corner_order)
    if not names:
        raise BenchDataError(f"{folder} holds no corner")
    return [(name, os.path.join(folder, name)) for name in names]


def print_section_table(root):
    print("| Corner | 8 dB (dB) | Step (deg) | Across band (deg) | 16 dB (dB) | Step (deg) | Across band (deg) "
          "| Insertion 8 / 16 (dB) | Match 8 / 16 (dB) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, folder in corners(root, "section"):
        f = section_figures(*load_section(folder))
        print(f"| {corner} | {f['bit8_db']:.3f} | {f['step8_deg']:+.2f} | {f['span8_deg']:.2f} "
              f"| {f['bit16_db']:.3f} | {f['step16_deg']:+.2f} | {f['span16_deg']:.2f} "
              f"| {f['insertion8_db']:.2f} / {f['insertion16_db']:.2f} | {f['match8_db']:.1f} / {f['match16_db']:.1f} |")


def print_bit_table(root):
    print("| Corner | 8 dB bit (dB) | Phase step (deg) | 16 dB bit (dB) | Phase step (deg) |")
    print("|---|---|---|---|---|")
    for corner, folder in corners(root, "ac"):
        rows = state_table(*load_states(folder))
        cells = [f"{rows[code][1]:.3f} | {rows[code][3]:+.2f}" for code in PI_CODES]
        print(f"| {corner} | {' | '.join(cells)} |")


def run(arguments):
    if not arguments or arguments[0] not in ("figures", "table", "bits"):
        raise BenchDataError("usage: pi_section.py figures [folder] | table RUN_FOLDER | bits RUN_FOLDER")
    if arguments[0] == "figures":
        report(section_figures(*load_section(run_folder(arguments[1:]))))
    elif len(arguments) != 2:
        raise BenchDataError(f"{arguments[0]} takes one run folder")
    elif arguments[0] == "table":
        print_section_table(arguments[1])
    else:
        print_bit_table(arguments[1])


if __name__ == "__main__":
    main("pi_section", run)
