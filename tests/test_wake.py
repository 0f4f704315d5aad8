# Wake time known answers and failures

import numpy as np
import pytest

import wake
from benchdata import BenchDataError
from envelope import CARRIER_HZ, envelope

STEP = 2e-12
END = 171e-9
EDGE_DB = 0.5


def enable(time, edge):
    return 1.2 * np.clip((time - edge + 25e-12) / 50e-12, 0, 1)


def rising(time, start, constant, amplitude):
    """Envelope that rises from zero at start with one time constant."""
    return amplitude * np.where(time > start, 1 - np.exp(-np.maximum(time - start, 0) / constant), 0)


def falling(time, start, constant, amplitude):
    """Envelope that jumps to 1.5 times its final value at start, then settles."""
    return amplitude * np.where(time > start, 1 + 0.5 * np.exp(-np.maximum(time - start, 0) / constant), 0)


def write_wake(table, folder, edge, first, second):
    time = np.arange(0, END, STEP)
    phase = 2 * np.pi * CARRIER_HZ * time
    table(folder / "wake.txt", "time", time, {
        "v(en)": enable(time, edge),
        "v(rfout0)": first(time) * np.sin(phase),
        "v(rfout1)": second(time) * np.sin(phase + 1.0),
    })


def tail_mean(delay, constant):
    """Mean of exp(-(t - delay) / constant) over 130 to 150 ns after the edge."""
    return constant / 20e-9 * (np.exp(-(130e-9 - delay) / constant) - np.exp(-(150e-9 - delay) / constant))


def expected_rise(delay, constant):
    settled = 1 - tail_mean(delay, constant)
    return delay + constant * np.log(1 / (1 - settled * 10 ** (-EDGE_DB / 20)))


def expected_fall(delay, constant):
    settled = 1 + 0.5 * tail_mean(delay, constant)
    return delay + constant * np.log(0.5 / (settled * 10 ** (EDGE_DB / 20) - 1))


@pytest.mark.parametrize("edge", [1.025e-9, 5e-9])
def test_rising_envelope(tmp_path, table, script, edge):
    write_wake(table, tmp_path, edge,
               lambda time: rising(time, edge + 15e-9, 10e-9, 0.03),
               lambda time: rising(time, edge + 15e-9, 5e-9, 0.001))
    code, figures, output = script("wake.py", tmp_path)
    assert code == 0, output
    assert figures["wake_ns"] == pytest.approx(1e9 * expected_rise(15e-9, 10e-9), abs=0.05)
    assert figures["wake_tau_ns"] == pytest.approx(10.0, rel=0.02)
    assert figures["wake_delay_ns"] == pytest.approx(15.0, abs=0.1)


@pytest.mark.parametrize("slow_first", [True, False])
def test_worse_of_two_codes_in_either_order(tmp_path, table, script, slow_first):
    edge = 1.025e-9
    fast = lambda time: rising(time, edge + 15e-9, 10e-9, 0.03)
    slow = lambda time: rising(time, edge + 12e-9, 20e-9, 0.001)
    write_wake(table, tmp_path, edge, *((slow, fast) if slow_first else (fast, slow)))
    code, figures, output = script("wake.py", tmp_path)
    assert code == 0, output
    assert figures["wake_ns"] == pytest.approx(1e9 * expected_rise(12e-9, 20e-9), abs=0.05)


def test_overshoot_at_code_31_sets_the_wake(tmp_path, table, script):
    edge = 1.025e-9
    write_wake(table, tmp_path, edge, lambda time: rising(time, edge + 15e-9, 10e-9, 0.03),
               lambda time: falling(time, edge + 12e-9, 20e-9, 0.001))
    code, figures, output = script("wake.py", tmp_path)
    assert code == 0, output
    assert figures["wake_ns"] == pytest.approx(1e9 * expected_fall(12e-9, 20e-9), abs=0.05)


# Wake fit for the model
@pytest.mark.parametrize("tau", [4e-9, 8e-9])
def test_wake_fit_gives_the_time_constant_back(tau):
    edge, delay = 1.025e-9, 5e-9
    time = np.arange(0, 50e-9, 1e-12)
    carrier = rising(time, edge + delay, tau, 0.03) * np.sin(2 * np.pi * CARRIER_HZ * time)
    envelope_time, amplitude = envelope(time, carrier)
    fitted_tau, fitted_delay = wake.fit_wake(envelope_time, amplitude, edge, 45e-9)
    assert fitted_tau == pytest.approx(tau, rel=0.02)
    assert fitted_delay == pytest.approx(delay, abs=0.1e-9)


def test_wake_fit_of_a_flat_output_fails():
    time = np.arange(0, 50e-9, 0.1e-9)
    with pytest.raises(BenchDataError):
        wake.fit_wake(time, np.zeros_like(time), 1.025e-9, 45e-9)


def test_missing_file_fails(tmp_path, script):
    code, figures, output = script("wake.py", tmp_path)
    assert code != 0 and not figures
    assert "missing" in output


def test_garbled_file_fails(tmp_path, table, script):
    write_wake(table, tmp_path, 1e-9, lambda time: rising(time, 15e-9, 10e-9, 0.03),
               lambda time: rising(time, 15e-9, 10e-9, 0.001))
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    code, figures, _ = script("wake.py", tmp_path)
    assert code != 0 and not figures


def test_missing_column_fails(tmp_path, table, script):
    time = np.arange(0, END, STEP)
    table(tmp_path / "wake.txt", "time", time, {"v(en)": enable(time, 1e-9), "v(rfout0)": np.sin(time)})
    code, figures, _ = script("wake.py", tmp_path)
    assert code != 0 and not figures


def test_run_shorter_than_the_settled_window_fails(tmp_path, table, script):
    time = np.arange(0, 140e-9, STEP)
    table(tmp_path / "wake.txt", "time", time, {
        "v(en)": enable(time, 1e-9), "v(rfout0)": np.sin(time * 1e11), "v(rfout1)": np.sin(time * 1e11)})
    code, figures, _ = script("wake.py", tmp_path)
    assert code != 0 and not figures


def test_no_folder_fails(script, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, figures, _ = script("wake.py")
    assert code != 0 and not figures
