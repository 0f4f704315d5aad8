# Transient amplitude of a Q-15 tank against .ac

import os
import shutil
import subprocess

import numpy as np
import pytest

from benchdata import read_table
from envelope import envelope, window_mean

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "tank_q15.sp")


@pytest.fixture(scope="module")
def tank(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tank")
    shutil.copy(CASE, folder)
    done = subprocess.run(["ngspice", "-b", "tank_q15.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    _, ac = read_table(folder / "tank_ac.txt", ("v(top)",))
    return folder, abs(ac["v(top)"][0])


def settled_error_db(folder, name, reference):
    time, vectors = read_table(folder / name, ("v(top)",))
    envelope_time, amplitude = envelope(time, vectors["v(top)"])
    return 20 * np.log10(window_mean(envelope_time, amplitude, 2e-9, 3e-9) / reference)


def test_ac_amplitude_is_the_tank_resistance(tank):
    _, amplitude = tank
    assert amplitude == pytest.approx(0.1, rel=1e-6)


def test_trapezoidal_at_1ps_matches_ac(tank):
    folder, reference = tank
    error = settled_error_db(folder, "tank_trap_1ps.txt", reference)
    print(f"trapezoidal at 1 ps: {error:+.4f} dB against .ac")
    assert abs(error) < 0.05


def test_gear_at_2ps_detunes_the_tank(tank):
    folder, reference = tank
    error = settled_error_db(folder, "tank_gear_2ps.txt", reference)
    print(f"gear at 2 ps: {error:+.4f} dB against .ac")
    assert error < -0.5
