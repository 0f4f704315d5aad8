# Datasheet results table

import os
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = os.path.join(ROOT, "scripts", "datasheet_table.py")
CASES = os.path.join("tests", "cases", "datasheet")
CONFIG = os.path.join(CASES, "chain.toml")
VALUES = os.path.join(ROOT, CASES, "values.csv")


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True, text=True, cwd=ROOT)


def row_cells(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


def test_rows_by_corner():
    print("table: two corners, four rows")
    done = run(CONFIG, VALUES)
    assert done.returncode == 0, done.stderr
    assert row_cells(done.stdout, "atten_range") == ["at least 30", "dB", "30.94", "31.15", "transistors, extracted core"]
    assert row_cells(done.stdout, "model_agreement") == ["at most 0.3", "dB", "0.12", "0.21", "model against transistors"]


def test_worst_sample_of_a_max_row():
    cells = row_cells(run(CONFIG, VALUES).stdout, "rms_phase_error_mismatch")
    assert cells[2] == "3.36"
    assert "worst of 3 mismatch samples" in cells[-1]


@pytest.mark.parametrize("order", [(2.04708, 3.35969), (3.35969, 2.04708)])
def test_worst_of_a_min_row_in_both_orders(tmp_path, order):
    values = tmp_path / "values.csv"
    text = open(VALUES).read().replace("atten_range,ss_hot,31.1488", "atten_range,tt,31.1488")
    text = text.replace("30.9384", str(order[0] + 28)).replace("31.1488", str(order[1] + 28))
    values.write_text(text)
    cells = row_cells(run(CONFIG, values).stdout, "atten_range")
    assert cells[2] == f"{min(order) + 28:.4g}" and cells[3] == ""


def test_place_note_and_stretch():
    cells = row_cells(run(CONFIG, VALUES).stdout, "powerdown_current")
    assert cells[0] == "at most 2 (stretch)"
    assert cells[3] == "0.3426" and cells[-1].endswith("temp=85")


@pytest.mark.parametrize("change", [
    ("model_agreement,tt,0.12", "model_agreement,tt,zero"),
    ("row,where,value,unit,netlist", "row,value"),
    ("atten_range,ss_hot,31.1488,dB,schematic", "atten_range,ff_hot,31.1488,dB,schematic"),
    ("model_agreement,tt,0.12,dB,schematic\nmodel_agreement,ss_hot,0.21,dB,schematic\n", ""),
])
def test_garbled_values_fail(tmp_path, change):
    values = tmp_path / "values.csv"
    values.write_text(open(VALUES).read().replace(*change))
    done = run(CONFIG, values)
    print(f"table: {done.stderr.strip()}")
    assert done.returncode != 0


def test_missing_input_fails(tmp_path):
    assert run(CONFIG, tmp_path / "absent.csv").returncode != 0
    assert run(tmp_path / "absent.toml", VALUES).returncode != 0
    assert run(CONFIG).returncode != 0


@pytest.mark.parametrize("order", [(4.9, 5.8), (5.8, 4.9)])
def test_worst_of_a_swept_row_in_both_orders(tmp_path, order):
    print(f"table: K at lsupply 0 and 1 nH reads {order}")
    config = tmp_path / "chain.toml"
    config.write_text(open(os.path.join(ROOT, CONFIG)).read() + '\n[[spec]]\nname = "rollett_k_supply"\n'
                      'figure = "stability.k_min"\nmin = 1\nat = {lsupply = [0, 1e-9]}\n')
    values = tmp_path / "values.csv"
    values.write_text(open(VALUES).read() + f"rollett_k_supply,tt lsupply=0,{order[0]},,schematic\n"
                      f"rollett_k_supply,tt lsupply=1e-09,{order[1]},,schematic\n")
    cells = row_cells(run(config, values).stdout, "rollett_k_supply")
    assert cells[2] == "4.9" and cells[3] == ""
    assert cells[-1].endswith("worst of lsupply=0, lsupply=1e-09")
