# S-parameter figure known answers and failures

import numpy as np
import pytest

BAND = np.linspace(22.0e9, 23.6e9, 9)
WIDE = np.linspace(1e9, 50e9, 99)


def write_states(table, folder, frequency, s11, s21, s12, s22):
    """Write one file a code; each argument is a function of (code, frequency index)."""
    for code in range(32):
        points = range(len(frequency))
        table(folder / f"sparam_{code}.txt", "frequency", frequency, {
            "s_1_1": np.array([s11(code, index) for index in points], dtype=complex),
            "s_2_1": np.array([s21(code, index) for index in points], dtype=complex),
            "s_1_2": np.array([s12(code, index) for index in points], dtype=complex),
            "s_2_2": np.array([s22(code, index) for index in points], dtype=complex),
        })


def band_s21(errors_db, phases_deg, bad_code=None):
    """S21 with an attenuation error and an alternating phase error at 22.0, 22.8 and 23.6 GHz."""
    reference_db = np.linspace(8.0, 6.0, 9)
    where = {0: 0, 4: 1, 8: 2}

    def s21(code, index):
        attenuation = code
        phase = 0.0
        if code and index in where:
            attenuation += errors_db[where[index]]
            phase = (-1) ** code * phases_deg[where[index]]
        if code == 31:
            attenuation = 30.5 if index == 2 else 31.2
        if code == bad_code and index == 4:
            attenuation -= 0.7
        return 10 ** ((reference_db[index] - attenuation) / 20) * np.exp(1j * np.radians(phase))

    return s21


def flat(value):
    return lambda code, index: value


def ac(script, folder):
    code, figures, output = script("sparams.py", "ac", folder)
    assert code == 0, output
    return figures


@pytest.mark.parametrize("errors, phases", [((0.3, 0.1, 0.2), (1.0, 2.0, 4.0)), ((0.2, 0.1, 0.3), (4.0, 2.0, 1.0))])
def test_ac_known_answers(tmp_path, table, script, errors, phases):
    write_states(table, tmp_path, BAND, flat(0.2), band_s21(errors, phases), flat(0.01), flat(0.25))
    figures = ac(script, tmp_path)
    assert figures["steps_ok"] == 31
    assert figures["range_db"] == pytest.approx(30.5, abs=1e-4)
    # Code 31 carries its own attenuation, so 30 of 31 states hold the error
    expected = np.sqrt((30 * 0.3 ** 2 + (31.2 - 31) ** 2) / 31)
    assert figures["rms_atten_db"] == pytest.approx(expected, abs=1e-4)
    assert figures["rms_phase_deg"] == pytest.approx(4.0, abs=1e-3)
    assert figures["ref_gain_db"] == pytest.approx(6.0, abs=1e-4)
    assert figures["match_db"] == pytest.approx(20 * np.log10(0.25), abs=1e-4)


def test_ac_counts_bad_steps(tmp_path, table, script):
    write_states(table, tmp_path, BAND, flat(0.2), band_s21((0.1, 0.1, 0.1), (0, 0, 0), bad_code=16), flat(0.01), flat(0.25))
    assert ac(script, tmp_path)["steps_ok"] == 29


@pytest.mark.parametrize("worse_input", [True, False])
def test_ac_match_takes_the_worse_port(tmp_path, table, script, worse_input):
    peak = lambda code, index: 0.35 if (code, index) == (9, 3) else 0.2
    other = lambda code, index: 0.3 if (code, index) == (20, 6) else 0.25
    s11, s22 = (peak, other) if worse_input else (other, peak)
    write_states(table, tmp_path, BAND, s11, band_s21((0.1, 0.1, 0.1), (0, 0, 0)), flat(0.01), s22)
    assert ac(script, tmp_path)["match_db"] == pytest.approx(20 * np.log10(0.35), abs=1e-4)


@pytest.mark.parametrize("code, index", [(3, 0), (28, 98)])
def test_stability_known_answers(tmp_path, table, script, code, index):
    s12 = lambda state, point: 0.3 if (state, point) == (code, index) else 0.05
    write_states(table, tmp_path, WIDE, flat(0.2), flat(2.0), s12, flat(0.2))
    status, figures, output = script("sparams.py", "stability", tmp_path)
    assert status == 0, output
    assert figures["k_min"] == pytest.approx((1 - 0.08 + 0.56 ** 2) / 1.2, abs=1e-5)
    assert figures["delta_max"] == pytest.approx(0.56, abs=1e-6)


def test_missing_code_fails(tmp_path, table, script):
    write_states(table, tmp_path, BAND, flat(0.2), flat(1.0), flat(0.01), flat(0.2))
    (tmp_path / "sparam_17.txt").unlink()
    status, figures, output = script("sparams.py", "ac", tmp_path)
    assert status != 0 and not figures and "sparam_17" in output


def test_real_columns_fail(tmp_path, table, script):
    write_states(table, tmp_path, BAND, flat(0.2), flat(1.0), flat(0.01), flat(0.2))
    table(tmp_path / "sparam_5.txt", "frequency", BAND,
          {name: np.ones(9) for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")})
    status, figures, _ = script("sparams.py", "ac", tmp_path)
    assert status != 0 and not figures


def test_band_without_its_centre_fails(tmp_path, table, script):
    write_states(table, tmp_path, BAND + 0.05e9, flat(0.2), flat(1.0), flat(0.01), flat(0.2))
    status, figures, _ = script("sparams.py", "ac", tmp_path)
    assert status != 0 and not figures


def test_unknown_bench_fails(tmp_path, script):
    status, figures, _ = script("sparams.py", "noise", tmp_path)
    assert status != 0 and not figures


def test_garbled_code_fails(tmp_path, table, script):
    write_states(table, tmp_path, BAND, flat(0.2), flat(1.0), flat(0.01), flat(0.2))
    path = tmp_path / "sparam_30.txt"
    path.write_text(path.read_text().replace("e-0", "nan", 1))
    status, figures, _ = script("sparams.py", "ac", tmp_path)
    assert status != 0 and not figures


def test_table_known_answer(tmp_path, table, script):
    write_states(table, tmp_path, BAND, flat(0.2), band_s21((0.1, 0.1, 0.1), (0, 3.0, 0), bad_code=16), flat(0.01), flat(0.25))
    code, _, output = script("sparams.py", "table", tmp_path)
    assert code == 0, output
    rows = [line.split("|")[1:-1] for line in output.splitlines() if line.startswith("| ") and line[2].isdigit()]
    assert len(rows) == 32
    values = {int(row[0]): [float(word) for word in row[1:]] for row in rows}
    # Every code carries 0.1 dB of error and code 16 reads 0.7 dB short at 22.8 GHz
    assert values[16][0] == pytest.approx(15.4, abs=0.01)
    assert values[16][1] == pytest.approx(0.3, abs=0.01)
    assert values[17][1] == pytest.approx(1.7, abs=0.01)
    assert values[5][0] == pytest.approx(5.1, abs=0.01)
    assert values[5][2] == pytest.approx(-3.0, abs=0.01)
    assert values[6][2] == pytest.approx(3.0, abs=0.01)
    assert values[0][3] == pytest.approx(20 * np.log10(0.2), abs=0.1)
    assert values[0][4] == pytest.approx(20 * np.log10(0.25), abs=0.1)


def test_table_fails_on_a_missing_code(tmp_path, table, script):
    write_states(table, tmp_path, BAND, flat(0.2), band_s21((0.1, 0.1, 0.1), (0, 0, 0)), flat(0.01), flat(0.25))
    (tmp_path / "sparam_7.txt").unlink()
    code, _, output = script("sparams.py", "table", tmp_path)
    assert code != 0
    assert "| 7 |" not in output
