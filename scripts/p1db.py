# Output 1 dB compression point from the p1db bench

import glob
import os
import re

import numpy as np

from benchdata import BenchDataError, main, progress, read_table, report, run_folder
from envelope import envelope, window_mean

LOAD_OHMS = 50.0
MEASURE_SPAN = 2e-9
COMPRESSION_DB = 1.0


def dbm(amplitude):
    return 10.0 * np.log10(amplitude ** 2 / (2.0 * LOAD_OHMS) / 1e-3)


def levels(time, source, output):
    """Available input power and output power in dBm over the last span."""
    start = time[-1] - MEASURE_SPAN
    source_time, source_amplitude = envelope(time, source)
    output_time, output_amplitude = envelope(time, output)
    # Half the open-circuit source voltage reaches a matched load
    available = window_mean(source_time, source_amplitude, start, time[-1]) / 2.0
    delivered = window_mean(output_time, output_amplitude, start, time[-1])
    if available <= 0 or delivered <= 0:
        raise BenchDataError("an amplitude is zero")
    return float(dbm(available)), float(dbm(delivered))


def compression_point(input_dbm, output_dbm):
    """Output power where the gain has fallen 1 dB below that of the lowest power."""
    order = np.argsort(input_dbm)
    input_dbm, output_dbm = np.asarray(input_dbm)[order], np.asarray(output_dbm)[order]
    gain = output_dbm - input_dbm
    compression = gain[0] - gain
    beyond = np.nonzero(compression >= COMPRESSION_DB)[0]
    if len(beyond) == 0:
        progress("p1db", f"less than {COMPRESSION_DB} dB of compression up to {input_dbm[-1]:.1f} dBm in; "
                         "the highest output is a lower bound")
        return float(output_dbm[-1])
    index = beyond[0]
    share = (COMPRESSION_DB - compression[index - 1]) / (compression[index] - compression[index - 1])
    point_in = input_dbm[index - 1] + share * (input_dbm[index] - input_dbm[index - 1])
    return float(point_in + gain[0] - COMPRESSION_DB)


def run(arguments):
    folder = run_folder(arguments)
    paths = glob.glob(os.path.join(folder, "p1db_*.txt"))
    indices = sorted(int(match[1]) for path in paths if (match := re.search(r"p1db_(\d+)\.txt$", path)))
    if len(indices) < 3 or indices != list(range(len(indices))):
        raise BenchDataError(f"expected p1db_0.txt onwards, at least three, found {len(indices)}")
    inputs, outputs = [], []
    for index in indices:
        time, vectors = read_table(os.path.join(folder, f"p1db_{index}.txt"), ("v(rfsource)", "v(rfout)"))
        power_in, power_out = levels(time, vectors["v(rfsource)"], vectors["v(rfout)"])
        progress("p1db", f"{power_in:6.1f} dBm in, {power_out:6.2f} dBm out, gain {power_out - power_in:.2f} dB")
        inputs.append(power_in)
        outputs.append(power_out)
    if len(set(np.round(inputs, 3))) != len(inputs):
        raise BenchDataError("two runs have the same input power")
    report({"op1db_dbm": compression_point(inputs, outputs)})


if __name__ == "__main__":
    main("p1db", run)
