# Record configuration and IREF table known answers and failures

import tomllib

import numpy as np
import pytest

BAND = np.linspace(22.0e9, 23.6e9, 9)


def write_ac(table, folder, scale):
    """States whose attenuation is the code times scale, with no phase error."""
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* kvga_att_core, extracted by Magic\n")
    for code in range(32):
        s21 = np.full(9, 10 ** ((10 - code * scale) / 20), dtype=complex)
        table(folder / f"sparam_{code}.txt", "frequency", BAND, {
            "s_1_1": np.full(9, 0.2 + 0j), "s_2_1": s21, "s_1_2": np.full(9, 0.01 + 0j), "s_2_2": np.full(9, 0.2 + 0j)})


def write_op(folder, ron):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"Circuit: * run\nq1_ma = 3.1e+00\nron_ohm_um = {ron:.6e}\nvg_v = 8.0e-01\n")


def make_run(table, root, rons, scales):
    for corner, ron, scale in zip(("tt", "tt_iref_high", "tt_iref_low"), rons, scales):
        write_op(root / "spec" / "op" / corner, ron)
        write_ac(table, root / "spec" / "ac" / corner, scale)


def rows(output):
    return {line.split("|")[1].strip(): [float(cell) for cell in line.split("|")[2:-1]]
            for line in output.splitlines() if line.startswith("| ") and "Corner" not in line}


def test_config_shifts_iref_both_ways(tmp_path, script):
    path = tmp_path / "records.toml"
    code, _, output = script("records.py", "config", path)
    assert code == 0, output
    config = tomllib.loads(path.read_text())
    assert config["include"] == "signoff/genkvga.toml"
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert corners["tt_iref_high"]["params"] == {"vdig": 1.2, "iref": pytest.approx(101e-6, rel=1e-9)}
    assert corners["tt_iref_low"]["params"] == {"vdig": 1.2, "iref": pytest.approx(99e-6, rel=1e-9)}
    assert {(corners[name]["process"], corners[name]["vdd"], corners[name]["temp"])
            for name in ("tt_iref_high", "tt_iref_low")} == {("tt", 1.2, 27)}
    assert corners["tt_cap_bcs"]["cap"] == "bcs" and corners["tt_cap_wcs"]["cap"] == "wcs"
    assert (corners["ss_process"]["process"], corners["ff_process"]["process"]) == ("ss", "ff")
    assert all("res" not in corners[name] for name in ("tt_cap_bcs", "tt_cap_wcs", "ss_process", "ff_process"))
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches["noise"]["deck"] == "benches/noise.sp"
    assert benches["switch"]["deck"] == "benches/switch.sp"
    assert benches["section"]["deck"] == "benches/section.sp"


def test_iref_table_known_answers(tmp_path, table, script):
    make_run(table, tmp_path, (160.0, 158.4, 161.6), (1.0, 1.02, 0.97))
    code, _, output = script("records.py", "iref", tmp_path)
    assert code == 0, output
    table_rows = rows(output)
    assert list(table_rows) == ["tt", "tt_iref_high", "tt_iref_low"]
    assert table_rows["tt"][:4] == [100.0, 160.0, 0.0, 0.0]
    assert table_rows["tt_iref_high"][:3] == [101.0, 158.4, -1.0]
    assert table_rows["tt_iref_low"][:3] == [99.0, 161.6, 1.0]
    # RMS of 0.02 n over codes 1 to 31, and 0.03 n for the low corner
    rms = np.sqrt(np.mean(np.arange(1, 32) ** 2))
    assert table_rows["tt_iref_high"][3] == pytest.approx(0.02 * rms, abs=1e-3)
    assert table_rows["tt_iref_low"][3] == pytest.approx(0.03 * rms, abs=1e-3)
    assert table_rows["tt_iref_low"][4] == pytest.approx(0.03 * rms, abs=1e-3)
    assert table_rows["tt_iref_high"][5] == pytest.approx(31 * 1.02, abs=0.01)


def test_missing_corner_fails(tmp_path, table, script):
    make_run(table, tmp_path, (160.0, 158.4, 161.6), (1.0, 1.0, 1.0))
    (tmp_path / "spec" / "op" / "tt_iref_low" / "run.log").unlink()
    code, _, output = script("records.py", "iref", tmp_path)
    assert code != 0 and "missing" in output


@pytest.mark.parametrize("log", ["ron_ohm_um = 1.6e+02\nron_ohm_um = 1.7e+02\n", "ron_ohm_um = nan\n", "ron_ohm_um = 1.6e+02x\n", "q1_ma = 3\n"])
def test_unclear_on_resistance_fails(tmp_path, table, script, log):
    make_run(table, tmp_path, (160.0, 158.4, 161.6), (1.0, 1.0, 1.0))
    (tmp_path / "spec" / "op" / "tt" / "run.log").write_text(log)
    code, _, _ = script("records.py", "iref", tmp_path)
    assert code != 0


def test_unknown_record_fails(tmp_path, script):
    code, _, _ = script("records.py", "noise", tmp_path)
    assert code != 0
