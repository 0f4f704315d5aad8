# Checks of the function bench: hold, release and code walk

import os

import numpy as np

from benchdata import BenchDataError, main, progress, read_table, report, run_folder
from envelope import envelope, rising_edge, window_mean

HOLD_MARGIN_DB = 25.0
WEIGHT_TOLERANCE_DB = 1.0
FULL_RANGE_DB = 30.0
SINGLE_BITS = (1, 2, 4, 8, 16)
WALK = (0,) + SINGLE_BITS + (31,)
SHORTEST_SEGMENT = 1e-9
SETTLED_SHARE = 0.6
PINS = ("v(a0)", "v(a1)", "v(a2)", "v(a3)", "v(a4)")


def decode(pins, threshold):
    return sum((pin > threshold).astype(int) << bit for bit, pin in enumerate(pins))


def segments(time, codes):
    """(code, start, stop) for every run of one code."""
    changes = np.nonzero(np.diff(codes))[0] + 1
    starts = np.concatenate(([0], changes))
    stops = np.concatenate((changes, [len(codes)]))
    return [(int(codes[start]), time[start], time[stop - 1]) for start, stop in zip(starts, stops)]


def check(time, output, pins, enable):
    """The failed checks, as a list of words, out of seven."""
    edge = rising_edge(time, enable)
    codes = decode(pins, 0.5 * np.max(enable))
    envelope_time, amplitude = envelope(time, output)
    after = [segment for segment in segments(time, codes) if segment[2] > edge]
    if not after or after[0][0] != 31:
        raise BenchDataError("the attenuator is not at code 31 at the enable edge")
    release = after[0][2] if len(after) > 1 else None
    progress("function", f"enable edge at {edge * 1e9:.2f} ns, release at "
                         + (f"{release * 1e9:.2f} ns" if release else "no time"))

    # Find the walk's codes in order, each held long enough to settle
    levels, position = {}, 1
    for code in WALK:
        found = [index for index in range(position, len(after))
                 if after[index][0] == code and after[index][2] - after[index][1] >= SHORTEST_SEGMENT]
        if not found:
            continue
        _, start, stop = after[found[0]]
        levels[code] = window_mean(envelope_time, amplitude, start + SETTLED_SHARE * (stop - start), stop)
        position = found[0] + 1

    failed = []
    if 0 not in levels:
        progress("function", "code 0 never appears, so every check fails")
        return ["hold"] + [f"code {code}" for code in WALK[1:]]
    reference = levels[0]

    # Check the whole hold against the released code 0 level, up to the
    # moment the pins start to leave code 31
    high = 0.9 * np.max(enable)
    full = np.all(np.array(pins) >= high, axis=0) & (time <= release)
    hold_end = time[np.nonzero(full)[0][-1]]
    held = amplitude[(envelope_time >= edge) & (envelope_time <= hold_end)]
    margin = 20.0 * np.log10(reference / np.max(held)) if np.max(held) > 0 else np.inf
    progress("function", f"hold: at least {margin:.1f} dB below code 0")
    if margin < HOLD_MARGIN_DB:
        failed.append("hold")

    # Check each walk code against code 0
    for code in WALK[1:]:
        if code not in levels:
            progress("function", f"code {code}: missing")
            failed.append(f"code {code}")
            continue
        attenuation = 20.0 * np.log10(reference / levels[code]) if levels[code] > 0 else np.inf
        progress("function", f"code {code}: {attenuation:.2f} dB")
        if code == 31:
            good = attenuation >= FULL_RANGE_DB
        else:
            good = abs(attenuation - code) <= WEIGHT_TOLERANCE_DB
        if not good:
            failed.append(f"code {code}")
    return failed


def run(arguments):
    folder = run_folder(arguments)
    time, vectors = read_table(os.path.join(folder, "function.txt"), ("v(en)", "v(rfout)") + PINS)
    failed = check(time, vectors["v(rfout)"], [vectors[name] for name in PINS], vectors["v(en)"])
    if failed:
        progress("function", "failed: " + ", ".join(failed))
    report({"failed_checks": len(failed)})


if __name__ == "__main__":
    main("function_checks", run)
