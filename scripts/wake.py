# Wake time of the chain from the wake bench

import os

import numpy as np

from benchdata import BenchDataError, main, progress, read_table, report, run_folder
from envelope import envelope, rising_edge, window_mean

SETTLED_WINDOW = (130e-9, 150e-9)
TOLERANCE_DB = 0.5
OUTPUTS = ("v(rfout0)", "v(rfout1)")

# Single-pole fit of the code 0 wake for the model, over its first 40 ns
FIT_SPAN = 40e-9
FIT_FROM = 0.2
TAU_RANGE_NS = (0.1, 1000.0)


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


def fit_residual(time, amplitude, tau):
    """Least squares of amplitude = a - b exp(-time / tau) for one tau."""
    basis = np.column_stack((np.ones_like(time), -np.exp(-time / tau)))
    (a, b), *_ = np.linalg.lstsq(basis, amplitude, rcond=None)
    return float(np.sum((basis @ (a, b) - amplitude) ** 2)), a, b


def fit_wake(time, amplitude, edge, stop):
    """Time constant and delay, in s, of the envelope's rise from the enable edge to stop."""
    inside = (time >= edge) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise BenchDataError("too few envelope samples to fit the wake")
    since, rising = time[inside] - edge, amplitude[inside]
    final = rising[-1]
    if final <= 0:
        raise BenchDataError("the output is zero at the end of the fitted span")
    start = np.nonzero(rising >= FIT_FROM * final)[0][0]
    since, rising = since[start:], rising[start:]
    if len(since) < 10:
        raise BenchDataError("the wake rises too late in the fitted span")

    # Search log tau, then refine by golden section
    low, high = np.log(TAU_RANGE_NS[0] * 1e-9), np.log(TAU_RANGE_NS[1] * 1e-9)
    grid = np.linspace(low, high, 200)
    best = int(np.argmin([fit_residual(since, rising, np.exp(value))[0] for value in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if fit_residual(since, rising, np.exp(left))[0] < fit_residual(since, rising, np.exp(right))[0]:
            high = right
        else:
            low = left
    tau = float(np.exp((low + high) / 2))
    if not TAU_RANGE_NS[0] * 1e-9 < tau < TAU_RANGE_NS[1] * 1e-9:
        raise BenchDataError(f"the wake time constant {tau * 1e9:.3g} ns lies at the end of its search range")
    _, a, b = fit_residual(since, rising, tau)
    if a <= 0 or b <= 0:
        raise BenchDataError("the wake does not rise towards a positive level")
    return tau, tau * np.log(b / a)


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

    # Fit the model's wake to code 0
    envelope_time, amplitude = envelope(time, vectors[OUTPUTS[0]])
    tau, delay = fit_wake(envelope_time, amplitude, edge, edge + FIT_SPAN)
    progress("wake", f"model wake at code 0: tau {tau * 1e9:.3f} ns, delay {delay * 1e9:.3f} ns")
    report({"wake_ns": 1e9 * max(times), "wake_tau_ns": tau * 1e9, "wake_delay_ns": delay * 1e9})


if __name__ == "__main__":
    main("wake", run)
