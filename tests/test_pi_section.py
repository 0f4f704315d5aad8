# Pi section figures and tables: known answers and failures

import numpy as np

BAND = np.linspace(22.0e9, 23.6e9, 9)
NAMES = ("s_1_1", "s_2_1", "s_2_2", "s_3_3", "s_4_3", "s_4_4")


def polar(db_value, degrees):
    return 10 ** (db_value / 20) * np.exp(1j * np.radians(degrees))


def write_section(table, folder, reflections=(0.3, 0.1, 0.2, 0.05), lean=(0.0, 0.0)):
    """8 and 16 dB sections with 2 and 3 dB of insertion loss, steps of +5 and -3 deg at 22.8 GHz."""
    folder.mkdir(parents=True, exist_ok=True)
    ramp = np.linspace(-1.0, 1.0, len(BAND))
    through = {
        "reference": (polar(-2.0, 10.0) * np.ones(len(BAND)), polar(-3.0, -20.0) * np.ones(len(BAND))),
        "attenuating": (polar(-10.0, 15.0 + lean[0] * ramp), polar(-19.0, -23.0 + lean[1] * ramp)),
    }
    for state, (s21, s43) in through.items():
        vectors = {"s_1_1": np.full(len(BAND), reflections[0] + 0j), "s_2_1": s21,
                   "s_2_2": np.full(len(BAND), reflections[1] + 0j), "s_3_3": np.full(len(BAND), reflections[2] + 0j),
                   "s_4_3": s43, "s_4_4": np.full(len(BAND), reflections[3] + 0j)}
        table(folder / f"section_{state}.txt", "frequency", BAND, vectors)


def test_known_answer(tmp_path, table, script):
    write_section(table, tmp_path, lean=(1.0, 0.5))
    code, figures, output = script("pi_section.py", "figures", tmp_path)
    assert code == 0, output
    assert abs(figures["bit8_db"] - 8.0) < 1e-4
    assert abs(figures["step8_deg"] - 5.0) < 1e-3
    assert abs(figures["span8_deg"] - 2.0) < 1e-3
    assert abs(figures["bit16_db"] - 16.0) < 1e-4
    assert abs(figures["step16_deg"] + 3.0) < 1e-3
    assert abs(figures["span16_deg"] - 1.0) < 1e-3
    assert abs(figures["insertion8_db"] - 2.0) < 1e-4
    assert abs(figures["insertion16_db"] - 3.0) < 1e-4
    assert abs(figures["match8_db"] - 20 * np.log10(0.3)) < 1e-4
    assert abs(figures["match16_db"] - 20 * np.log10(0.2)) < 1e-4


def test_worst_match_in_both_orders(tmp_path, table, script):
    for order, reflections in enumerate(((0.3, 0.1, 0.2, 0.05), (0.1, 0.3, 0.05, 0.2))):
        write_section(table, tmp_path / str(order), reflections)
        code, figures, output = script("pi_section.py", "figures", tmp_path / str(order))
        assert code == 0, output
        assert abs(figures["match8_db"] - 20 * np.log10(0.3)) < 1e-4
        assert abs(figures["match16_db"] - 20 * np.log10(0.2)) < 1e-4


def test_missing_state_fails(tmp_path, table, script):
    write_section(table, tmp_path)
    (tmp_path / "section_attenuating.txt").unlink()
    code, figures, output = script("pi_section.py", "figures", tmp_path)
    assert code != 0 and not figures
    assert "missing" in output


def test_garbled_state_fails(tmp_path, table, script):
    write_section(table, tmp_path)
    (tmp_path / "section_reference.txt").write_text("frequency s_2_1 s_2_1\n22e9 0.5 oops\n")
    code, figures, _ = script("pi_section.py", "figures", tmp_path)
    assert code != 0 and not figures


def test_missing_band_centre_fails(tmp_path, table, script):
    write_section(table, tmp_path)
    for state in ("reference", "attenuating"):
        path = tmp_path / f"section_{state}.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:5] + lines[6:]) + "\n")
    code, figures, _ = script("pi_section.py", "figures", tmp_path)
    assert code != 0 and not figures


def test_section_table_orders_corners(tmp_path, table, script):
    write_section(table, tmp_path / "spec" / "section" / "tt_cap_bcs")
    write_section(table, tmp_path / "spec" / "section" / "ss_hot", lean=(1.0, 0.0))
    write_section(table, tmp_path / "spec" / "section" / "tt")
    code, _, output = script("pi_section.py", "table", tmp_path)
    assert code == 0, output
    rows = [line.split("|")[1:-1] for line in output.splitlines() if line.startswith("| ") and "Corner" not in line]
    assert [row[0].strip() for row in rows] == ["tt", "ss_hot", "tt_cap_bcs"]
    assert [float(cell) for cell in rows[1][1:4]] == [8.0, 5.0, 2.0]


def test_section_table_without_runs_fails(tmp_path, script):
    code, _, output = script("pi_section.py", "table", tmp_path)
    assert code != 0
    assert "missing" in output


def test_bit_table_known_answer(tmp_path, table, script):
    folder = tmp_path / "spec" / "ac" / "tt"
    folder.mkdir(parents=True)
    for code in range(32):
        s21 = polar(10.0 - code - (0.05 if code == 16 else 0.0), 2.0 * (code == 8)) * np.ones(len(BAND))
        table(folder / f"sparam_{code}.txt", "frequency", BAND, {
            "s_1_1": np.full(len(BAND), 0.1 + 0j), "s_2_1": s21,
            "s_1_2": np.full(len(BAND), 0.01 + 0j), "s_2_2": np.full(len(BAND), 0.1 + 0j)})
    code, _, output = script("pi_section.py", "bits", tmp_path)
    assert code == 0, output
    row = [line for line in output.splitlines() if line.startswith("| tt ")][0]
    assert [float(cell) for cell in row.split("|")[2:-1]] == [8.0, 2.0, 16.05, 0.0]


def test_unknown_mode_fails(tmp_path, script):
    code, _, _ = script("pi_section.py", "steps", tmp_path)
    assert code != 0
