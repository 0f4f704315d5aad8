# Device capacitance known answers and failures

import numpy as np
import pytest

FREQUENCY = 22.8e9
OMEGA = 2 * np.pi * FREQUENCY

# Pi models of each case and state: shunt C at drain and source, through C, through R
MODELS = {
    ("e", "on"): (10e-15, 12e-15, 7e-15, 60.0),
    ("e", "off"): (8e-15, 11e-15, 6e-15, None),
    ("p", "on"): (12e-15, 14e-15, 8e-15, 61.0),
    ("p", "off"): (9e-15, 12e-15, 7.5e-15, None),
    ("k", "on"): (6e-15, 6e-15, 5e-15, 59.0),
    ("k", "off"): (5e-15, 6e-15, 4e-15, None),
}


def pi_admittance(drain, source, through, resistance):
    series = 1j * OMEGA * through + (1 / resistance if resistance else 0)
    return np.array([[1j * OMEGA * drain + series, -series], [-series, 1j * OMEGA * source + series]])


def write_bench(table, folder, sign=-1, source_sign=-1, drop=None, flip=()):
    """Source currents as ngspice writes them: the current into the switch, negated."""
    vectors = {}
    for (case, state), model in MODELS.items():
        y = pi_admittance(*model)
        tag = case + state
        for port in (1, 2):
            vectors[f"i(vd{tag}{port})"] = [sign * y[0, port - 1]]
            vectors[f"i(vs{tag}{port})"] = [source_sign * y[1, port - 1]]
    for name in flip:
        vectors[name] = [-value for value in vectors[name]]
    if drop:
        del vectors[drop]
    table(folder / "device_capacitance.txt", "frequency", [FREQUENCY], vectors)


def test_known_capacitance(tmp_path, table, script):
    write_bench(table, tmp_path)
    code, figures, output = script("device_capacitance.py", tmp_path)
    print(output)
    assert code == 0, output
    assert figures["extracted_off_y11_c_ff"] == pytest.approx(14.0, rel=1e-6)
    assert figures["extracted_off_y22_c_ff"] == pytest.approx(17.0, rel=1e-6)
    assert figures["extracted_off_y21_c_ff"] == pytest.approx(-6.0, rel=1e-6)
    assert figures["kit_off_y12_c_ff"] == pytest.approx(-4.0, rel=1e-6)
    assert figures["extracted_leg_coff_ff"] == pytest.approx(14.0, rel=1e-6)
    assert figures["kit_through_coff_ff"] == pytest.approx(4.0, rel=1e-6)
    assert figures["diff_off_y11_c_ff"] == pytest.approx(-5.0, rel=1e-6)
    assert figures["diff_off_y21_c_ff"] == pytest.approx(2.0, rel=1e-6)
    assert figures["extracted_on_y11_g_us"] == pytest.approx(1e6 / 60.0, rel=1e-5)
    assert figures["kit_ron_ohm"] == pytest.approx(59.0, rel=1e-6)
    assert figures["extracted_pre_layout_through_coff_ff"] == pytest.approx(7.5, rel=1e-6)


def test_table(tmp_path, table, script):
    folder = tmp_path / "spec" / "devcap" / "tt"
    folder.mkdir(parents=True)
    write_bench(table, folder)
    code, _, output = script("device_capacitance.py", "table", tmp_path)
    print(output)
    assert code == 0, output
    rows = {(line.split("|")[1].strip(), line.split("|")[2].strip()): line.split("|")[3:-1]
            for line in output.splitlines() if line.startswith("| o")}
    assert [float(cell) for cell in rows[("off", "Y11")]] == [0.0, 14.0, 0.0, 9.0, -5.0, pytest.approx(-35.7)]
    assert float(rows[("on", "Y21")][0]) == pytest.approx(-1e6 / 60.0, abs=0.01)
    assert ("| Off capacitance, drain to source (fF) | 6.000 | 7.500 | 4.000 | -2.000 (-33.3 %) | +1.500 | -3.500 |"
            in output)
    assert "pre_layout=1 adds 0.1250 fF per um of width" in output and "0.0750 fF per um from drain" in output


def test_config(tmp_path, script):
    code, _, output = script("device_capacitance.py", "config", tmp_path / "devcap.toml")
    assert code == 0, output
    text = (tmp_path / "devcap.toml").read_text()
    assert 'include = "signoff/genkvga.toml"' in text and 'deck = "benches/device_capacitance.sp"' in text


def test_reversed_currents_fail(tmp_path, table, script):
    write_bench(table, tmp_path, sign=1, source_sign=1)
    code, figures, output = script("device_capacitance.py", tmp_path)
    print(output)
    assert code != 0 and not figures and "passive" in output


def test_wrong_source_sign_fails(tmp_path, table, script):
    write_bench(table, tmp_path, source_sign=1)
    code, figures, output = script("device_capacitance.py", tmp_path)
    print(output)
    assert code != 0 and not figures and "C22 -" in output


def test_through_current_sign_fails(tmp_path, table, script):
    write_bench(table, tmp_path, flip=["i(vskoff1)"])
    code, figures, output = script("device_capacitance.py", tmp_path)
    print(output)
    assert code != 0 and not figures and "wrong sign" in output


def test_missing_column_fails(tmp_path, table, script):
    write_bench(table, tmp_path, drop="i(vskoff2)")
    code, figures, output = script("device_capacitance.py", tmp_path)
    assert code != 0 and not figures and "i(vskoff2)" in output


def test_garbled_table_fails(tmp_path, table, script):
    write_bench(table, tmp_path)
    path = tmp_path / "device_capacitance.txt"
    lines = path.read_text().splitlines()
    path.write_text(lines[0] + "\n" + lines[1].replace("e", "x", 3) + "\n")
    code, figures, _ = script("device_capacitance.py", tmp_path)
    assert code != 0 and not figures


def test_missing_file_fails(tmp_path, script):
    code, figures, output = script("device_capacitance.py", tmp_path)
    assert code != 0 and not figures and "missing" in output
