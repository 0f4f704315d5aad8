# Output P1dB by corner

import math
import os
import re

from benchdata import BenchDataError, main, progress

FIGURE = re.compile(r"^op1db_dbm = (\S+)$")
LOWER_BOUND = "the highest output is a lower bound"


def corner_figure(folder, corner):
    """Output P1dB of one corner from its post.log, and whether it is only a lower bound."""
    path = os.path.join(folder, "spec", "p1db", corner, "post.log")
    if not os.path.isfile(path):
        raise BenchDataError(f"{path} is missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    values = []
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            try:
                values.append(float(match[1]))
            except ValueError:
                raise BenchDataError(f"{path}: can't read {line.strip()!r}") from None
    if len(values) != 1:
        raise BenchDataError(f"{path} holds {len(values)} op1db_dbm lines, not one")
    if not math.isfinite(values[0]):
        raise BenchDataError(f"{path}: op1db_dbm is not a finite number")
    return values[0], any(LOWER_BOUND in line for line in lines)


def run(arguments):
    if len(arguments) != 2:
        raise BenchDataError("usage: p1db_corners.py SIM_FOLDER CORNER[,CORNER...]")
    folder, corners = arguments[0], arguments[1].split(",")

    # Read every corner before printing any
    rows = []
    for corner in corners:
        value, bound = corner_figure(folder, corner)
        progress("p1db_corners", f"{corner}: {value:.2f} dBm" + (" (lower bound)" if bound else ""))
        rows.append((corner, value, bound))

    print("| Corner | Output P1dB (dBm) |")
    print("|---|---|")
    for corner, value, bound in rows:
        print(f"| {corner} | {'at least ' if bound else ''}{value:.2f} |")


if __name__ == "__main__":
    main("p1db_corners", run)
