# Function check known answers and failures

import numpy as np
import pytest

from envelope import CARRIER_HZ

STEP = 4e-12
END = 168e-9
EDGE = 1.025e-9
RELEASE = 132.6e-9
SLOT = 5e-9
VDIG = 1.2
WALK = (0, 1, 2, 4, 8, 16, 31)


def ramp(time, start):
    return np.clip((time - start) / 50e-12, 0, 1)


def write_function(table, folder, hold_db=31.0, attenuation=None, walk=WALK, release=RELEASE):
    """A function bench result with the given hold level and code attenuations."""
    attenuation = {code: float(code) for code in WALK} | (attenuation or {})
    time = np.arange(0, END, STEP)
    code = np.full(len(time), 31)
    level = np.where(time > EDGE, 10 ** (-hold_db / 20), 0.0)
    if release is not None:
        for index, value in enumerate(walk):
            inside = time >= release + index * SLOT
            code[inside] = value
            level[inside] = 10 ** (-attenuation[value] / 20)

    # Give every pin a 50 ps edge wherever its bit changes
    pins = {}
    for bit in range(5):
        state = (code >> bit) & 1
        voltage = state.astype(float) * VDIG
        for change in np.nonzero(np.diff(state))[0] + 1:
            start = time[change] - 25e-12
            edge = ramp(time, start)
            low, high = (state[change - 1], state[change])
            window = (time >= start) & (time <= start + 50e-12)
            voltage[window] = VDIG * (low + (high - low) * edge[window])
        pins[f"v(a{bit})"] = voltage

    output = 0.02 * level * np.sin(2 * np.pi * CARRIER_HZ * time)
    table(folder / "function.txt", "time", time,
          {"v(en)": VDIG * ramp(time, EDGE - 25e-12), "v(rfout)": output} | pins)


def failed(script, folder):
    code, figures, output = script("function_checks.py", folder)
    assert code == 0, output
    return figures["failed_checks"], output


def test_nominal_walk_passes(tmp_path, table, script):
    write_function(table, tmp_path)
    count, output = failed(script, tmp_path)
    assert count == 0, output


def test_hold_breach_fails_once(tmp_path, table, script):
    write_function(table, tmp_path, hold_db=24.0)
    count, output = failed(script, tmp_path)
    assert count == 1 and "hold" in output


def test_hold_just_inside_passes(tmp_path, table, script):
    write_function(table, tmp_path, hold_db=26.0)
    assert failed(script, tmp_path)[0] == 0


@pytest.mark.parametrize("code, value, count", [(4, 5.5, 1), (4, 2.0, 1), (8, 7.2, 0), (16, 17.2, 1), (1, 0.4, 0)])
def test_bit_weight(tmp_path, table, script, code, value, count):
    write_function(table, tmp_path, attenuation={code: value})
    assert failed(script, tmp_path)[0] == count


@pytest.mark.parametrize("value, count", [(29.0, 1), (30.5, 0)])
def test_full_range(tmp_path, table, script, value, count):
    write_function(table, tmp_path, attenuation={31: value})
    assert failed(script, tmp_path)[0] == count


def test_two_faults_count_twice(tmp_path, table, script):
    write_function(table, tmp_path, hold_db=20.0, attenuation={2: 3.5})
    assert failed(script, tmp_path)[0] == 2


def test_skipped_code_fails(tmp_path, table, script):
    write_function(table, tmp_path, walk=(0, 1, 2, 4, 16, 31))
    count, output = failed(script, tmp_path)
    assert count == 1 and "code 8: missing" in output


def test_no_release_fails_every_check(tmp_path, table, script):
    write_function(table, tmp_path, release=None)
    assert failed(script, tmp_path)[0] == 7


def test_missing_file_fails(tmp_path, script):
    code, figures, _ = script("function_checks.py", tmp_path)
    assert code != 0 and not figures


def test_garbled_file_fails(tmp_path, table, script):
    write_function(table, tmp_path)
    text = (tmp_path / "function.txt").read_text().splitlines()
    (tmp_path / "function.txt").write_text("\n".join(text[:1000] + [text[1000][:40]] + text[1001:]) + "\n")
    code, figures, _ = script("function_checks.py", tmp_path)
    assert code != 0 and not figures
