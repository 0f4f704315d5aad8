# Wake time of the chain from the wake bench

import os

import numpy as np

from benchdata import BenchDataError, main, progress, read_table, report, run_folder
from envelope import envelope, rising_edge, window_mean

SETTLED_WINDOW = (130e-9, 150e-9)
TOLERANCE_DB = 0.5
OUTPUTS = ("v(rfout0)", "v(rfout1)")


def wake_time(time, output, edge):
    """Time from the enable edge until the envelope stays within tolerance of its settled mean."""
    envelope_time, amplitude = envelope(time, output)
    settled = window_mean(envelope_time, amplitude, edge + SETTLED_WINDOW[0], edge + SETTLED_WINDOW[1])
    if settled <= 0:
        raise BenchDataError("the settled output is zero")
    with np.errstate(divide="ignore"):
        deviation = np.abs(20.0 * np.log10(amplitude / settled))
    outside = np.nonzero((envelope_time >= edge) & (deviation > TOLERANCE_DB))[0]
    if len(outside) == 0:
        return 0.0, settled
    last = outside[-1]
    settled_from = envelope_time[min(last + 1, len(envelope_time) - 1)]
    return settled_from - edge, settled


def run(arguments):
    folder = run_folder(arguments)
    time, vectors = read_table(os.path.join(folder, "wake.txt"), ("v(en)",) + OUTPUTS)
    edge = rising_edge(time, vectors["v(en)"])
    progress("wake", f"enable edge at {edge * 1e9:.3f} ns, run to {time[-1] * 1e9:.1f} ns")
    if time[-1] < edge + SETTLED_WINDOW[1]:
        raise BenchDataError("the run ends before the settled window")
    times = []
    for name in OUTPUTS:
        delay, settled = wake_time(time, vectors[name], edge)
        progress("wake", f"{name}: settled envelope {settled * 1e3:.4g} mV, within {TOLERANCE_DB} dB after {delay * 1e9:.2f} ns")
        times.append(delay)
    report({"wake_ns": 1e9 * max(times)})


if __name__ == "__main__":
    main("wake", run)
