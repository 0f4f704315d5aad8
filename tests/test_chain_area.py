# Chain area estimate

import os
import subprocess
import sys

import pytest

from conftest import ROOT

import chain_area


def test_spiral_known_answer():
    # 66 um outside, two turns of 6 um at 2 um: 38 um inside, fill 0.269
    print("area: 66 um two-turn octagon")
    assert chain_area.wheeler_ph(66.0) == pytest.approx(300.7, rel=0.002)
    assert chain_area.outer_for(300.7) == pytest.approx(66.0, abs=0.05)


def test_larger_inductor_needs_larger_spiral():
    assert chain_area.outer_for(150) < chain_area.outer_for(300) < chain_area.outer_for(600)


def test_unreachable_inductance_fails():
    with pytest.raises(chain_area.AreaError):
        chain_area.outer_for(0.01)


def test_whole_chain_sums_its_parts():
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "chain_area.py"), "15941"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    total = float(done.stdout.split("chain_area_um2 = ")[1])
    assert 15941 + 13 * 8000 < total < 1e6
    assert done.stdout.count("| kvga") == 13


@pytest.mark.parametrize("arguments", [[], ["big"]])
def test_missing_or_garbled_core_area_fails(arguments):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "chain_area.py"), *arguments],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
