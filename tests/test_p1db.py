# Compression point known answers and failures

import numpy as np
import pytest

from envelope import CARRIER_HZ

GAIN_DB = 10.0


def compressed(power_in):
    """Output power with compression rising 0.25 dB a dB above -15 dBm in."""
    return power_in + GAIN_DB - max(0.0, 0.25 * (power_in + 15))


def expanded(power_in):
    """As compressed, with 0.3 dB of expansion around -16 dBm in first."""
    return compressed(power_in) + (0.3 if power_in == -16 else 0.0)


def write_powers(table, folder, powers, law):
    time = np.arange(0, 6e-9, 1e-12)
    phase = 2 * np.pi * CARRIER_HZ * time
    for index, power in enumerate(powers):
        source = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10))
        output = np.sqrt(2 * 50 * 1e-3 * 10 ** (law(power) / 10))
        table(folder / f"p1db_{index}.txt", "time", time,
              {"v(rfsource)": source * np.sin(phase), "v(rfout)": output * np.sin(phase - 2.0)})


POWERS = [-30, -20, -16, -14, -12, -10, -8, -6, -4, -2, 0]


@pytest.mark.parametrize("powers", [POWERS, POWERS[::-1]])
def test_known_compression_point(tmp_path, table, script, powers):
    write_powers(table, tmp_path, powers, compressed)
    code, figures, output = script("p1db.py", tmp_path)
    assert code == 0, output
    assert figures["op1db_dbm"] == pytest.approx(-11 + GAIN_DB - 1, abs=0.02)
    assert "-30.0 dBm in" in output and "gain 10.00 dB" in output


def test_expansion_before_compression(tmp_path, table, script):
    write_powers(table, tmp_path, POWERS, expanded)
    code, figures, output = script("p1db.py", tmp_path)
    assert code == 0, output
    assert figures["op1db_dbm"] == pytest.approx(-2.0, abs=0.02)


def test_no_compression_gives_a_lower_bound(tmp_path, table, script):
    write_powers(table, tmp_path, [-30, -25, -20], compressed)
    code, figures, output = script("p1db.py", tmp_path)
    assert code == 0, output
    assert figures["op1db_dbm"] == pytest.approx(-20 + GAIN_DB, abs=0.02)
    assert "lower bound" in output


def test_too_few_runs_fail(tmp_path, table, script):
    write_powers(table, tmp_path, [-30, -10], compressed)
    code, figures, _ = script("p1db.py", tmp_path)
    assert code != 0 and not figures


def test_gap_in_runs_fails(tmp_path, table, script):
    write_powers(table, tmp_path, POWERS[:5], compressed)
    (tmp_path / "p1db_2.txt").unlink()
    code, figures, _ = script("p1db.py", tmp_path)
    assert code != 0 and not figures


def test_repeated_power_fails(tmp_path, table, script):
    write_powers(table, tmp_path, [-30, -20, -20, -10], compressed)
    code, figures, _ = script("p1db.py", tmp_path)
    assert code != 0 and not figures


def test_garbled_run_fails(tmp_path, table, script):
    write_powers(table, tmp_path, POWERS[:4], compressed)
    path = tmp_path / "p1db_1.txt"
    path.write_text(path.read_text().replace("e-0", "e-O", 3))
    code, figures, _ = script("p1db.py", tmp_path)
    assert code != 0 and not figures
