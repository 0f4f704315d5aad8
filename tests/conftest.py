# Shared helpers of the measurement tests

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPTS = os.path.join(ROOT, "scripts")
sys.path.insert(0, SCRIPTS)


def write_table(path, scale_name, scale, vectors):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    header, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header.append(name)
            columns.append(values.astype(float))
    np.savetxt(path, np.column_stack(columns), fmt="% .10e", header=" ".join(header), comments="")


def run_script(name, *arguments):
    """Run a measurement script as signoff does, and return (exit code, figures, output)."""
    done = subprocess.run([sys.executable, os.path.join(SCRIPTS, name), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)
    return done.returncode, printed_figures(done.stdout), done.stdout + done.stderr


def printed_figures(text):
    """Figures printed as "name = number"."""
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            figures[words[0]] = float(words[2])
    return figures


@pytest.fixture
def table():
    return write_table


@pytest.fixture
def script():
    return run_script
