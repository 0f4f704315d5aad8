# Loop margin known answers and failures

import numpy as np
import pytest

FREQUENCY = np.logspace(1, 11, 201)
ROOT_DRIVE = 1e3
GATE_LOAD = 100e-12


def two_pole(gain, first, second):
    return lambda frequency: gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def expected_margin(loop):
    """Phase margin by bisection on the unity-gain frequency."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + np.degrees(np.angle(loop(low)))


def write_injections(table, folder, code, loop):
    """Voltage and current injection results of a loop with the given gain.

    The kvga_ron side drives through ROOT_DRIVE into a capacitive gate load,
    so both injections differ from the loop gain itself.
    """
    source = ROOT_DRIVE + 0j
    load = 1 / (2j * np.pi * FREQUENCY * GATE_LOAD)
    gain = loop(FREQUENCY)
    transfer = gain * (source + load) / load
    voltage_ratio = transfer + source / load
    current_ratio = (1 + transfer) * load / source
    table(folder / f"ron_{code}_voltage.txt", "frequency", FREQUENCY,
          {"v(vga)": np.ones_like(FREQUENCY, dtype=complex), "v(vgr)": -voltage_ratio})
    table(folder / f"ron_{code}_current.txt", "frequency", FREQUENCY,
          {"i(vinj)": current_ratio / (1 + current_ratio)})


def margin(script, folder):
    code, figures, output = script("loop_margin.py", folder)
    assert code == 0, output
    return figures["phase_margin_deg"]


def test_two_pole_loop(tmp_path, table, script):
    loop = two_pole(1e3, 1e3, 2e6)
    for code in (0, 31):
        write_injections(table, tmp_path, code, loop)
    assert margin(script, tmp_path) == pytest.approx(expected_margin(loop), abs=0.3)


@pytest.mark.parametrize("worse_code", [0, 31])
def test_worse_code_in_either_order(tmp_path, table, script, worse_code):
    good, poor = two_pole(1e3, 1e3, 1e7), two_pole(1e3, 1e3, 5e5)
    for code in (0, 31):
        write_injections(table, tmp_path, code, poor if code == worse_code else good)
    assert margin(script, tmp_path) == pytest.approx(expected_margin(poor), abs=0.3)


def test_positive_feedback_has_no_margin(tmp_path, table, script):
    loop = two_pole(-1e3, 1e3, 1e7)
    for code in (0, 31):
        write_injections(table, tmp_path, code, loop)
    assert margin(script, tmp_path) < 0


def test_loop_below_unity_fails(tmp_path, table, script):
    for code in (0, 31):
        write_injections(table, tmp_path, code, two_pole(0.5, 1e3, 1e7))
    code, figures, _ = script("loop_margin.py", tmp_path)
    assert code != 0 and not figures


def test_missing_injection_fails(tmp_path, table, script):
    for code in (0, 31):
        write_injections(table, tmp_path, code, two_pole(1e3, 1e3, 1e7))
    (tmp_path / "ron_31_current.txt").unlink()
    code, figures, _ = script("loop_margin.py", tmp_path)
    assert code != 0 and not figures


def test_mismatched_sweeps_fail(tmp_path, table, script):
    for code in (0, 31):
        write_injections(table, tmp_path, code, two_pole(1e3, 1e3, 1e7))
    table(tmp_path / "ron_0_current.txt", "frequency", FREQUENCY * 1.1,
          {"i(vinj)": np.full(len(FREQUENCY), 0.5 + 0j)})
    code, figures, _ = script("loop_margin.py", tmp_path)
    assert code != 0 and not figures


def test_garbled_injection_fails(tmp_path, table, script):
    for code in (0, 31):
        write_injections(table, tmp_path, code, two_pole(1e3, 1e3, 1e7))
    path = tmp_path / "ron_0_voltage.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:50]) + "\n")
    (tmp_path / "ron_31_voltage.txt").write_text("frequency v(vga) v(vga) v(vgr) v(vgr)\n1 2 3\n")
    code, figures, _ = script("loop_margin.py", tmp_path)
    assert code != 0 and not figures
