# Figures of the sequencer's routed flow

import json
import math
import os

from benchdata import BenchDataError, main, progress, report, run_folder

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
ROUTE_METRICS = "logs/ihp-sg13g2/kvga_seq/base/5_2_route.json"
DRC_ERRORS = "detailedroute__route__drc_errors"
TIMING_REPORT = "timing.rpt"
LARGEST_SLACK_NS = 1000.0


def route_violations(path):
    """Violations left after detailed routing, from the route step's metrics."""
    if not os.path.isfile(path):
        raise BenchDataError(f"{path} is missing")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except ValueError as error:
        raise BenchDataError(f"{path} can't be read as JSON: {error}") from None
    value = metrics.get(DRC_ERRORS) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise BenchDataError(f"{path} has no count {DRC_ERRORS}")
    return value


def read_timing(path):
    """Slack of each corner, cell count and cell area from the timing script's report."""
    if not os.path.isfile(path):
        raise BenchDataError(f"{path} is missing")
    slacks, totals = {}, {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            try:
                if len(words) == 4 and words[0] == "corner" and words[1] in CORNERS and words[2] in SLACKS:
                    key = (words[1], words[2])
                    store, value = slacks, float(words[3])
                elif len(words) == 2 and words[0] in ("cells", "area_um2"):
                    key = words[0]
                    store, value = totals, float(words[1])
                else:
                    raise ValueError
            except ValueError:
                raise BenchDataError(f"{path} line {number} can't be read: '{line.strip()}'") from None
            if key in store:
                raise BenchDataError(f"{path} gives {key} twice")
            if not math.isfinite(value):
                raise BenchDataError(f"{path} line {number} is not a finite number")
            store[key] = value

    # Every corner must give both slacks, and a slack that large means no path was timed
    for corner in CORNERS:
        for slack in SLACKS:
            if (corner, slack) not in slacks:
                raise BenchDataError(f"{path} has no {slack} at the {corner} corner")
            if abs(slacks[(corner, slack)]) > LARGEST_SLACK_NS:
                raise BenchDataError(f"{slack} at the {corner} corner is {slacks[(corner, slack)]:g} ns: no path was timed")
    for name in ("cells", "area_um2"):
        if name not in totals or totals[name] <= 0:
            raise BenchDataError(f"{path} has no {name}")
    return slacks, totals


def worst_slacks(slacks):
    """Least setup and hold slack over the corners."""
    return {slack: min(slacks[(corner, slack)] for corner in CORNERS) for slack in SLACKS}


def run(arguments):
    folder = run_folder(arguments)
    violations = route_violations(os.path.join(folder, ROUTE_METRICS))
    slacks, totals = read_timing(os.path.join(folder, TIMING_REPORT))
    for corner in CORNERS:
        progress("flow", f"{corner}: setup slack {slacks[(corner, 'setup_slack_ns')]:.4f} ns, "
                         f"hold slack {slacks[(corner, 'hold_slack_ns')]:.4f} ns")
    progress("flow", f"{totals['cells']:.0f} cells other than fill, {totals['area_um2']:.2f} um2")
    report({"route_violations": violations, **worst_slacks(slacks)})


if __name__ == "__main__":
    main("flow", run)
