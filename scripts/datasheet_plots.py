# Datasheet plots from the Touchstone files and the wake run

import glob
import os

import numpy as np

from benchdata import BenchDataError, main, progress, read_table
from envelope import CARRIER_HZ, envelope, rising_edge
from sparams import NAMES, STATES, ac_figures
from touchstone import core_netlist, read_touchstone, run_kind, state_path
from wake import OUTPUTS, SETTLED_WINDOW, wake_time

TYPICAL = "tt"
FIGURE_INCHES = (8.0, 5.0)
DPI = 100
WAKE_SPAN_NS = (0.0, 150.0)
PLOT_STEP = 8
PALETTE_COLOURS = 64


def load_corner(folder):
    """The 32 states of one corner as arrays of shape (32, points), and where they came from."""
    frequency, table, source = None, {name: [] for name in NAMES}, None
    for code in range(STATES):
        scale, s, comments = read_touchstone(state_path(folder, code))
        if frequency is None:
            frequency = scale
        elif len(scale) != len(frequency) or np.any(np.abs(scale - frequency) > 1.0):
            raise BenchDataError(f"code {code} in {folder} has other frequencies than code 0")
        for name in NAMES:
            table[name].append(s[name])
        if code == 0:
            source = origin(comments, folder)
    return frequency, {name: np.array(rows) for name, rows in table.items()}, source


def origin(comments, folder):
    """Run kind and core netlist from the comments that touchstone.py writes."""
    fields = dict(line.split(": ", 1) for line in comments if line.startswith(("run: ", "core: ")))
    if "run" not in fields or "core" not in fields:
        raise BenchDataError(f"{folder}: the Touchstone comments don't say which run made them")
    return fields["run"].split(",", 1)[0], fields["core"]


def state_errors(s21):
    """Attenuation minus code (dB) and phase against code 0 (deg) of codes 1 to 31."""
    if np.any(np.abs(s21) == 0):
        raise BenchDataError("S21 is zero at some point")
    attenuation = 20.0 * np.log10(np.abs(s21[0]) / np.abs(s21))
    codes = np.arange(STATES)[:, None]
    return (attenuation - codes)[1:], np.degrees(np.angle(s21 / s21[0]))[1:]


def worst_other(scores, typical=TYPICAL):
    """The corner other than the typical one with the highest score."""
    others = {corner: value for corner, value in scores.items() if corner != typical}
    if not others:
        raise BenchDataError(f"no corner besides {typical}")
    return max(others, key=others.get)


def caption(kind, core):
    return f"{kind}, {core} core"


def plot_errors(plt, corner, frequency, s21, source, note, path):
    attenuation, phase = state_errors(s21)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_INCHES, dpi=DPI, layout="constrained")
    colours = plt.get_cmap("viridis")(np.linspace(0, 1, STATES - 1))
    for index in range(STATES - 1):
        upper.plot(frequency / 1e9, attenuation[index], color=colours[index], linewidth=0.8)
        lower.plot(frequency / 1e9, phase[index], color=colours[index], linewidth=0.8)
    upper.set_ylabel("Attenuation error (dB)")
    lower.set_ylabel("Phase error (deg)")
    lower.set_xlabel("Frequency (GHz)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    scale = plt.cm.ScalarMappable(cmap="viridis", norm=plt.Normalize(1, STATES - 1))
    figure.colorbar(scale, ax=(upper, lower), label="Code", ticks=(1, 8, 16, 24, 31))
    figure.suptitle(f"Errors of codes 1 to 31 against code 0 at {corner}\n{note}{caption(*source)}", fontsize=10)
    save(plt, figure, path)


def load_wake(root):
    """Envelope of codes 0 and 31 at every corner of a wake run, with the wake time of each."""
    folders = sorted(path for path in glob.glob(os.path.join(root, "spec", "wake", "*")) if os.path.isdir(path))
    if not folders:
        raise BenchDataError(f"{root} holds no spec/wake/CORNER folder")
    corners = {}
    for folder in folders:
        time, vectors = read_table(os.path.join(folder, "wake.txt"), ("v(en)",) + OUTPUTS)
        edge = rising_edge(time, vectors["v(en)"])
        if time[-1] < edge + SETTLED_WINDOW[1]:
            raise BenchDataError(f"{folder}: the run ends before the settled window")
        traces = []
        for name in OUTPUTS:
            delay, _ = wake_time(time, vectors[name], edge)
            envelope_time, amplitude = envelope(time, vectors[name])
            traces.append((envelope_time - edge, amplitude, delay))
        corner = os.path.basename(folder)
        corners[corner] = (traces, core_netlist(folder))
        progress("plots", f"wake {corner}: {', '.join(f'{trace[2] * 1e9:.1f} ns' for trace in traces)}")
    return corners


def dbm(amplitude):
    """Power of a sine of this amplitude into 50 ohm."""
    return 10.0 * np.log10(np.maximum(amplitude, 1e-12) ** 2 / 100.0 / 1e-3)


def plot_wake(plt, corners, kind, path):
    if TYPICAL not in corners:
        raise BenchDataError(f"the wake run has no {TYPICAL} folder")
    wake_ns = {corner: 1e9 * max(trace[2] for trace in traces) for corner, (traces, _) in corners.items()}
    shown = [TYPICAL]
    if len(corners) > 1:
        shown.append(worst_other(wake_ns))
    figure, axes = plt.subplots(figsize=FIGURE_INCHES, dpi=DPI, layout="constrained")
    for corner, style in zip(shown, ("-", "--")):
        traces, _ = corners[corner]
        for (time, amplitude, delay), code, colour in zip(traces, (0, 31), ("tab:blue", "tab:red")):
            axes.plot(time[::PLOT_STEP] * 1e9, dbm(amplitude[::PLOT_STEP]), style, color=colour, linewidth=0.9,
                      label=f"{corner}, code {code}, settled after {delay * 1e9:.1f} ns")
    cores = {corners[corner][1] for corner in shown}
    core = " and ".join(sorted(cores))
    axes.set_xlim(*WAKE_SPAN_NS)
    axes.set_ylim(-75, -5)
    axes.set_xlabel("Time after the enable edge (ns)")
    axes.set_ylabel("Output envelope (dBm)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    corners_shown = f"{TYPICAL} and {shown[1]}, the slowest of the run's corners besides {TYPICAL}" if len(shown) > 1 else f"{TYPICAL} alone"
    axes.set_title(f"Wake at {CARRIER_HZ / 1e9:g} GHz, -30 dBm in, at {corners_shown}\n{caption(kind, core)}",
                   fontsize=10)
    save(plt, figure, path)


def save(plt, figure, path):
    """Write a palette PNG, which keeps a plot of many antialiased lines small."""
    from PIL import Image

    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    with Image.open(path) as picture:
        palette = picture.convert("RGB").quantize(colors=PALETTE_COLOURS)
    palette.save(path, optimize=True)
    progress("plots", f"{path}, {os.path.getsize(path) // 1024} kB")


def run(arguments):
    if len(arguments) != 3:
        raise BenchDataError("usage: datasheet_plots.py TOUCHSTONE_FOLDER WAKE_RUN_FOLDER OUT_FOLDER")
    touchstone, wake_root, out = arguments

    # Import matplotlib here, so that the tests of the data run where it isn't installed
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Read every corner and find the worst RMS phase error
    folders = sorted(path for path in glob.glob(os.path.join(touchstone, "*")) if os.path.isdir(path))
    if not folders:
        raise BenchDataError(f"{touchstone} holds no corner folder")
    corners, phase = {}, {}
    for folder in folders:
        corner = os.path.basename(folder)
        corners[corner] = load_corner(folder)
        frequency, s, _ = corners[corner]
        phase[corner] = ac_figures(frequency, s)["rms_phase_deg"]
        progress("plots", f"{corner}: RMS phase error {phase[corner]:.2f} deg")
    if TYPICAL not in corners:
        raise BenchDataError(f"{touchstone} has no {TYPICAL} folder")
    worst = worst_other(phase)

    # Draw the errors at tt and at the worst corner, then the wake
    os.makedirs(out, exist_ok=True)
    for corner, name, note in ((TYPICAL, "typical", ""),
                               (worst, "worst_phase", f"worst RMS phase error besides {TYPICAL} ({phase[worst]:.2f} deg), ")):
        frequency, s, source = corners[corner]
        plot_errors(plt, corner, frequency, s["s_2_1"], source, note, os.path.join(out, f"kvga_errors_{name}.png"))
    plot_wake(plt, load_wake(wake_root), run_kind(wake_root), os.path.join(out, "kvga_wake.png"))


if __name__ == "__main__":
    main("plots", run)
