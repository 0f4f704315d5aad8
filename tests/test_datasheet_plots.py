# Datasheet plot data known answers and failures

import numpy as np
import pytest

from benchdata import BenchDataError
from datasheet_plots import load_corner, load_wake, state_errors, worst_other
from envelope import CARRIER_HZ
from touchstone import state_path, write_touchstone

BAND = np.linspace(22.0e9, 23.6e9, 9)
CODES = np.arange(32)[:, None]
EXTRACTED = "* kvga_att_core, extracted by Magic\n.subckt kvga_att_core IN OUT\n.ends\n"


def s21_with(errors_db, phases_deg):
    """S21 of every code with the given attenuation and phase errors (rows are codes 1 to 31)."""
    errors = np.vstack([np.zeros(len(BAND)), errors_db])
    phases = np.vstack([np.zeros(len(BAND)), phases_deg])
    reference = np.linspace(4.0, 5.0, len(BAND)) * np.exp(1j * np.linspace(0.5, -0.5, len(BAND)))
    return reference * 10 ** (-(CODES + errors) / 20) * np.exp(1j * np.radians(phases))


def test_errors_known_answer():
    errors = 0.01 * np.arange(1, 32)[:, None] * np.linspace(1, -1, len(BAND))
    phases = np.where(np.arange(1, 32)[:, None] % 2, 3.0, -2.0) * np.ones(len(BAND))
    attenuation, phase = state_errors(s21_with(errors, phases))
    assert attenuation.shape == (31, 9)
    assert np.allclose(attenuation, errors, atol=1e-9)
    assert np.allclose(phase, phases, atol=1e-9)


def test_gain_is_not_read_as_attenuation():
    attenuation, _ = state_errors(s21_with(np.full((31, 9), -0.4), np.zeros((31, 9))))
    assert np.allclose(attenuation, -0.4)


def test_zero_transmission_fails():
    s21 = s21_with(np.zeros((31, 9)), np.zeros((31, 9)))
    s21[7, 3] = 0
    with pytest.raises(BenchDataError):
        state_errors(s21)


@pytest.mark.parametrize("scores, worst", [
    ({"tt": 1.8, "ss_hot": 4.3, "ff_cold": 4.6}, "ff_cold"),
    ({"tt": 1.8, "ff_cold": 4.3, "ss_hot": 4.6}, "ss_hot"),
    ({"ss_hot": 4.6, "tt": 1.8, "ff_cold": 4.3}, "ss_hot"),
    ({"tt": 9.0, "ss_hot": 2.0, "ff_cold": 3.0}, "ff_cold"),
])
def test_worst_other_corner_in_either_order(scores, worst):
    assert worst_other(scores) == worst


def test_worst_of_no_other_corner_fails():
    with pytest.raises(BenchDataError):
        worst_other({"tt": 1.0})


def write_corner(folder, s21, comments):
    folder.mkdir(parents=True)
    for code in range(32):
        s = {"s_1_1": np.full(9, 0.2 + 0j), "s_2_1": s21[code], "s_1_2": np.full(9, 0.01 + 0j), "s_2_2": np.full(9, 0.2 + 0j)}
        write_touchstone(state_path(folder, code), BAND, s, comments)


def test_corner_reads_back_with_its_origin(tmp_path):
    s21 = s21_with(np.zeros((31, 9)), np.zeros((31, 9)))
    write_corner(tmp_path / "ff_cold", s21, ["genkvga code", "run: signoff run, build/signoff/genkvga/spec/ac/ff_cold",
                                             "core: extracted"])
    frequency, s, source = load_corner(tmp_path / "ff_cold")
    assert np.array_equal(frequency, BAND)
    assert np.array_equal(s["s_2_1"], s21)
    assert source == ("signoff run", "extracted")


def test_corner_without_origin_fails(tmp_path):
    write_corner(tmp_path / "tt", s21_with(np.zeros((31, 9)), np.zeros((31, 9))), ["genkvga code"])
    with pytest.raises(BenchDataError):
        load_corner(tmp_path / "tt")


def test_corner_with_a_missing_state_fails(tmp_path):
    write_corner(tmp_path / "tt", s21_with(np.zeros((31, 9)), np.zeros((31, 9))), ["run: signoff sim, x", "core: extracted"])
    (tmp_path / "tt" / "kvga_code30.s2p").unlink()
    with pytest.raises(BenchDataError):
        load_corner(tmp_path / "tt")


def write_wake(table, folder, delay_0, delay_31):
    """Envelopes that step to their final level at a delay after an enable edge at 1 ns."""
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    time = np.arange(0, 171e-9, 2e-12)
    carrier = np.sin(2 * np.pi * CARRIER_HZ * time)
    table(folder / "wake.txt", "time", time, {
        "v(en)": 1.2 * np.clip((time - 1e-9) / 50e-12, 0, 1),
        "v(rfout0)": 0.03 * (time > 1e-9 + delay_0) * carrier,
        "v(rfout1)": 0.001 * (time > 1e-9 + delay_31) * carrier,
    })


def test_wake_corners_and_times(tmp_path, table):
    write_wake(table, tmp_path / "spec" / "wake" / "tt", 20e-9, 30e-9)
    write_wake(table, tmp_path / "spec" / "wake" / "ss_cold", 40e-9, 25e-9)
    corners = load_wake(tmp_path)
    assert set(corners) == {"tt", "ss_cold"}
    traces, core = corners["ss_cold"]
    assert core == "extracted"
    assert [trace[2] for trace in traces] == pytest.approx([40e-9, 25e-9], abs=0.1e-9)
    time, amplitude, _ = traces[0]
    assert np.interp(60e-9, time, amplitude) == pytest.approx(0.03, rel=1e-3)
    assert worst_other({corner: max(trace[2] for trace in traces) for corner, (traces, _) in corners.items()}) == "ss_cold"


def test_wake_without_a_run_fails(tmp_path):
    with pytest.raises(BenchDataError):
        load_wake(tmp_path)


def test_wake_without_cells_fails(tmp_path, table):
    write_wake(table, tmp_path / "spec" / "wake" / "tt", 20e-9, 30e-9)
    (tmp_path / "spec" / "wake" / "tt" / "cells.spice").unlink()
    with pytest.raises(BenchDataError):
        load_wake(tmp_path)
