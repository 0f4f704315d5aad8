# Switch figure of merit known answers and failures

import numpy as np
import pytest

def write_switch(table, folder, ron, coff, series_henry=20e-12, off_siemens=1e-5):
    """Through currents of a 1 V drive: Ron in series with an inductance, Coff with a loss across it."""
    for name, frequency in (("switch_on.txt", 1e6), ("switch_off.txt", 22.8e9)):
        omega = 2 * np.pi * np.array([frequency])
        table(folder / name, "frequency", [frequency], {
            "i(vson)": 1 / (ron + 1j * omega * series_henry),
            "i(vsoff)": off_siemens + 1j * omega * coff,
        })


def test_known_figures(tmp_path, table, script):
    write_switch(table, tmp_path, 12.5, 20e-15)
    code, figures, output = script("switch_figures.py", tmp_path)
    assert code == 0, output
    assert figures["ron_ohm_um"] == pytest.approx(250.0, rel=1e-6)
    assert figures["coff_ff_um"] == pytest.approx(1.0, rel=1e-6)
    assert figures["ron_coff_fs"] == pytest.approx(250.0, rel=1e-6)
    assert figures["cutoff_thz"] == pytest.approx(1 / (2 * np.pi * 250e-15) / 1e12, rel=1e-6)


def test_ron_and_coff_are_not_swapped(tmp_path, table, script):
    write_switch(table, tmp_path, 40.0, 5e-15)
    code, figures, output = script("switch_figures.py", tmp_path)
    assert code == 0, output
    assert figures["ron_ohm_um"] == pytest.approx(800.0, rel=1e-6)
    assert figures["coff_ff_um"] == pytest.approx(0.25, rel=1e-6)


def test_table_with_gate_level(tmp_path, table, script):
    for corner, ron in (("tt", 12.5), ("ss_hot", 15.0)):
        folder = tmp_path / "spec" / "switch" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* kvga_att_core, extracted by Magic\n")
        write_switch(table, folder, ron, 20e-15)
        (folder / "run.log").write_text("Circuit: * run\nvg_v = 8.125000e-01\nNo. of Data Rows : 2\n")
    code, _, output = script("switch_figures.py", "table", tmp_path)
    assert code == 0, output
    rows = {line.split("|")[1].strip(): line.split("|")[2:-1] for line in output.splitlines()
            if line.startswith("| ") and "Corner" not in line}
    assert [float(cell) for cell in rows["tt"]] == [0.812, 250.0, 1.0, 250.0, 0.64]
    assert [float(cell) for cell in rows["ss_hot"]][:2] == [0.812, 300.0]


def test_missing_gate_level_fails(tmp_path, table, script):
    folder = tmp_path / "spec" / "switch" / "tt"
    folder.mkdir(parents=True)
    write_switch(table, folder, 12.5, 20e-15)
    (folder / "run.log").write_text("Circuit: * run\n")
    code, _, output = script("switch_figures.py", "table", tmp_path)
    assert code != 0 and "vg_v" in output


def test_missing_file_fails(tmp_path, script):
    code, figures, output = script("switch_figures.py", tmp_path)
    assert code != 0 and not figures and "missing" in output


def test_negative_capacitance_fails(tmp_path, table, script):
    write_switch(table, tmp_path, 12.5, -20e-15)
    code, figures, _ = script("switch_figures.py", tmp_path)
    assert code != 0 and not figures


def test_real_columns_fail(tmp_path, table, script):
    write_switch(table, tmp_path, 12.5, 20e-15)
    table(tmp_path / "switch_off.txt", "frequency", [22.8e9], {"i(vson)": np.ones(1), "i(vsoff)": np.ones(1)})
    code, figures, _ = script("switch_figures.py", tmp_path)
    assert code != 0 and not figures


def test_garbled_file_fails(tmp_path, table, script):
    write_switch(table, tmp_path, 12.5, 20e-15)
    path = tmp_path / "switch_on.txt"
    path.write_text(path.read_text().replace("e-", "e-x", 1))
    code, figures, _ = script("switch_figures.py", tmp_path)
    assert code != 0 and not figures
