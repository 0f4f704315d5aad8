# Model bench known answers and failures

import os
import shutil

import numpy as np
import pytest

import model_bench
from benchdata import BenchDataError
from envelope import CARRIER_HZ, envelope

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
STEP = 1e-12


def gain(code, frequency):
    """S21 of the made-up chain, falling 1 dB a code and turning with frequency."""
    return 5.0 * 10 ** (-code / 20) * np.exp(1j * (0.3 + 0.02 * code + 0.5 * (frequency - 22.8e9) / 1e9))


def write_sparameters(folder, table):
    frequency = np.array(model_bench.MODEL_FREQUENCIES)
    for code in range(32):
        s21 = gain(code, frequency)
        table(folder / f"sparam_{code}.txt", "frequency", frequency, {
            "s_1_1": 0.1 * np.ones(3, complex), "s_2_1": s21, "s_1_2": 0.01 * np.ones(3, complex),
            "s_2_2": 0.1 * np.ones(3, complex)})


def write_transient(folder, table, offsets_db=None, stop=None):
    """Output of the made-up chain over the model bench's schedule, with some codes off by offsets_db."""
    offsets_db = offsets_db or {}
    slots = model_bench.schedule()
    time = np.arange(0, (stop or slots[-1][1]) * 1e-9 + STEP / 2, STEP)
    output = np.zeros_like(time)
    for start, slot_stop, code in slots:
        inside = (time >= start * 1e-9) & (time < slot_stop * 1e-9)
        s21 = gain(code, CARRIER_HZ) * 10 ** (offsets_db.get(code, 0.0) / 20)
        output[inside] = model_bench.INCIDENT_VOLTS * abs(s21) * np.sin(
            2 * np.pi * CARRIER_HZ * time[inside] + np.angle(s21))
    table(folder / "transient.txt", "time", time, {"v(rfout)": output})


@pytest.fixture
def bench_folder(tmp_path, table):
    write_sparameters(tmp_path, table)
    return tmp_path


# Schedule
def test_schedule_walks_the_codes_in_gray_order():
    slots = model_bench.schedule()
    codes = [code for _, _, code in slots]
    assert sorted(codes) == list(range(32)) and codes[0] == 0
    for (_, stop, previous), (start, _, code) in zip(slots, slots[1:]):
        assert start == stop
        assert bin(previous ^ code).count("1") == 1
    lengths = {code: stop - start for start, stop, code in slots}
    assert [code for code, length in lengths.items() if length == 5.0] == [12, 24, 20]
    assert slots[-1][1] == pytest.approx(29 * 3.0 + 3 * 5.0)


def test_level_windows_sit_at_the_end_of_each_slot():
    windows = model_bench.level_windows([(0.0, 3.0, 0), (3.0, 8.0, 8)])
    assert windows == [(2.0, 2.95, 0), (7.0, 7.95, 8)]


# Worst state
@pytest.mark.parametrize("model_db, transistor_db, worst", [
    ([10.0, 5.0, 0.0], [10.1, 4.75, 0.2], 1),
    ([0.0, 5.0, 10.0], [0.2, 4.75, 10.1], 1),
    ([10.0, 5.0, 0.0], [10.3, 5.0, -0.1], 0),
    ([0.0, 5.0, 10.0], [-0.1, 5.0, 10.3], 2),
])
def test_worst_error_in_either_order_and_sign(model_db, transistor_db, worst):
    error, index = model_bench.worst_error(model_db, transistor_db)
    assert index == worst
    assert error == pytest.approx(abs(model_db[worst] - transistor_db[worst]))


# Whole measurement from made-up runs
@pytest.mark.parametrize("offsets_db, expected", [
    ({9: -0.2}, 0.2),
    ({9: 0.2}, 0.2),
    ({3: 0.15, 20: -0.25}, 0.25),
    ({3: -0.25, 20: 0.15}, 0.25),
])
def test_measure_gives_the_worst_state(bench_folder, table, script, offsets_db, expected):
    write_transient(bench_folder, table, offsets_db)
    code, figures, output = script("model_bench.py", "measure", bench_folder)
    assert code == 0, output
    assert figures["gain_error_db"] == pytest.approx(expected, abs=0.01)
    parameters = (bench_folder / model_bench.PARAMETER_FILE).read_text().split("\n")
    assert parameters[0] == "0 0"
    words = parameters[10].split()
    assert int(words[0]) == 9
    assert complex(float(words[3]), float(words[4])) == pytest.approx(gain(9, 22.8e9), rel=1e-6)


def test_short_transient_fails(bench_folder, table, script):
    write_transient(bench_folder, table, stop=90.0)
    code, figures, output = script("model_bench.py", "measure", bench_folder)
    assert code != 0 and not figures


def test_missing_transient_fails(bench_folder, script):
    code, figures, output = script("model_bench.py", "measure", bench_folder)
    assert code != 0 and not figures
    assert "missing" in output


def test_missing_state_fails(bench_folder, table, script):
    write_transient(bench_folder, table)
    os.remove(bench_folder / "sparam_17.txt")
    code, figures, _ = script("model_bench.py", "measure", bench_folder)
    assert code != 0 and not figures


def test_garbled_transient_fails(bench_folder, table, script):
    write_transient(bench_folder, table)
    lines = (bench_folder / "transient.txt").read_text().splitlines()
    lines[70000] = lines[70000].replace("e", "x", 1)
    (bench_folder / "transient.txt").write_text("\n".join(lines) + "\n")
    code, figures, _ = script("model_bench.py", "measure", bench_folder)
    assert code != 0 and not figures


@pytest.mark.parametrize("text", ["", "0.1 1e-3\n0.2\n", "0.1 nothing\n"])
def test_garbled_model_output_fails(tmp_path, text):
    path = tmp_path / "model_output.txt"
    path.write_text(text)
    with pytest.raises(BenchDataError):
        model_bench.read_model_output(str(path), np.array([0.1, 0.2]))


def test_model_output_at_other_times_fails(tmp_path):
    path = tmp_path / "model_output.txt"
    path.write_text("0.1 1e-3\n0.3 1e-3\n")
    with pytest.raises(BenchDataError):
        model_bench.read_model_output(str(path), np.array([0.1, 0.2]))


# The model itself, on the parameters in tests/cases
def model_amplitude(folder, parameters, times, frequency=CARRIER_HZ):
    """Code 5 from the start, code 31 from 20 ns, enable at 1 ns."""
    slots = [(0.0, 20.0, 5), (20.0, 40.0, 31)]
    return model_bench.run_model(str(folder), str(parameters), slots, 1.0, [np.array(times)], frequency)


def test_model_gives_the_held_gains(tmp_path):
    amplitude = model_amplitude(tmp_path, os.path.join(CASES, "kvga_model.txt"), [0.5, 4.9, 13.0, 19.9, 39.9])
    assert amplitude[0] == 0 and amplitude[1] == 0
    assert amplitude[2] == pytest.approx(model_bench.INCIDENT_VOLTS * (1 - np.exp(-1)), rel=1e-6)
    assert amplitude[3] == pytest.approx(model_bench.INCIDENT_VOLTS * (1 - np.exp(-14.9 / 8)), rel=1e-3)
    assert amplitude[4] == pytest.approx(0.05 * model_bench.INCIDENT_VOLTS * (1 - np.exp(-34.9 / 8)), rel=1e-3)


def test_model_started_enabled_gives_the_gains_at_once(tmp_path):
    path = tmp_path / "kvga_model.txt"
    lines = open(os.path.join(CASES, "kvga_model.txt")).read().splitlines()
    path.write_text("\n".join(["0 0"] + lines[1:]) + "\n")
    slots = [(0.0, 20.0, 5), (20.0, 40.0, 31)]
    amplitude = model_bench.run_model(str(tmp_path), str(path), slots, model_bench.FROM_OPERATING_POINT,
                                      [np.array([0.5, 19.9, 39.9])])
    incident = model_bench.INCIDENT_VOLTS
    assert amplitude == pytest.approx([incident, incident, 0.05 * incident], rel=1e-6)


def test_model_without_a_wake_refuses_an_enable_edge(tmp_path):
    path = tmp_path / "kvga_model.txt"
    lines = open(os.path.join(CASES, "kvga_model.txt")).read().splitlines()
    path.write_text("\n".join(["0 0"] + lines[1:]) + "\n")
    with pytest.raises(BenchDataError, match="vvp failed"):
        model_amplitude(tmp_path, path, [19.9])


def test_model_interpolates_between_frequencies(tmp_path):
    amplitude = model_amplitude(tmp_path, os.path.join(CASES, "kvga_model.txt"), [19.9], frequency=22.4e9)
    # Quadratic weights 0.375, 0.75 and -0.125 at 22.4 GHz give S21 = 0.9 + 0.55j for code 5
    assert amplitude[0] == pytest.approx(model_bench.INCIDENT_VOLTS * abs(0.9 + 0.55j) * (1 - np.exp(-14.9 / 8)), rel=1e-3)


@pytest.mark.parametrize("damage", ["token", "order", "short", "missing"])
def test_model_refuses_a_garbled_parameter_file(tmp_path, damage):
    path = tmp_path / "kvga_model.txt"
    lines = open(os.path.join(CASES, "kvga_model.txt")).read().splitlines()
    if damage == "token":
        lines[7] = lines[7].replace("0.", "x.", 1)
    elif damage == "order":
        lines[7], lines[8] = lines[8], lines[7]
    elif damage == "short":
        lines = lines[:20]
    if damage != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchDataError, match="vvp failed"):
        model_amplitude(tmp_path, path, [19.9])


def test_model_bench_needs_its_tools(tmp_path, monkeypatch):
    shutil.copy(os.path.join(CASES, "kvga_model.txt"), tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OSError):
        model_amplitude(tmp_path, tmp_path / "kvga_model.txt", [19.9])
