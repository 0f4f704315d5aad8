# Mismatch yield known answers and failures

import numpy as np
import pytest

BAND = np.linspace(22.0e9, 23.6e9, 9)

# Passing samples, as (code 0 gain in dB, phase error in deg, reflection)
PASSING = [(12.0, 1.0, 0.20), (13.0, 2.0, 0.22), (14.0, 3.0, 0.24)]


def write_sample(table, folder, gain_db, phase_deg, reflection):
    """Exact 1 dB steps, a phase error alternating in sign from code to code, flat match."""
    folder.mkdir(parents=True)
    for code in range(32):
        turn = np.exp(1j * np.radians((-1) ** code * phase_deg)) if code else 1.0
        s21 = np.full(len(BAND), 10 ** ((gain_db - code) / 20) * turn, dtype=complex)
        table(folder / f"sparam_{code}.txt", "frequency", BAND, {
            "s_1_1": np.full(len(BAND), reflection, dtype=complex),
            "s_2_1": s21,
            "s_1_2": np.full(len(BAND), 0.01, dtype=complex),
            "s_2_2": np.full(len(BAND), 0.1, dtype=complex),
        })


def write_samples(table, root, samples):
    for number, sample in enumerate(samples, start=1):
        write_sample(table, root / "spec" / "ac" / f"tt_sample_{number}", *sample)


def yield_figures(script, root, count):
    status, figures, output = script("mismatch_yield.py", root, count)
    assert status == 0, output
    return figures, output


def test_known_yield(tmp_path, table, script):
    # Sample 4 misses the phase row, sample 5 the match row and the gain row
    write_samples(table, tmp_path, PASSING + [(13.5, 6.0, 0.21), (2.0, 1.5, 0.45)])
    figures, output = yield_figures(script, tmp_path, 5)
    assert figures["samples"] == 5
    assert figures["passed"] == 3
    assert figures["yield"] == pytest.approx(0.6)
    assert figures["steps_ok_worst"] == 31 and figures["range_db_worst"] == pytest.approx(31.0, abs=1e-4)
    assert figures["rms_atten_db_worst"] == pytest.approx(0.0, abs=1e-4)

    phases = [1.0, 2.0, 3.0, 6.0, 1.5]
    assert figures["rms_phase_deg_mean"] == pytest.approx(np.mean(phases), abs=1e-4)
    assert figures["rms_phase_deg_sigma"] == pytest.approx(np.std(phases, ddof=1), abs=1e-4)
    assert figures["rms_phase_deg_worst"] == pytest.approx(6.0, abs=1e-4)
    assert figures["rms_phase_deg_worst_sample"] == 4
    assert figures["ref_gain_db_worst"] == pytest.approx(2.0, abs=1e-4)
    assert figures["match_db_worst"] == pytest.approx(20 * np.log10(0.45), abs=1e-4)
    assert figures["match_db_worst_sample"] == 5
    assert "sample 4 misses rms_phase_deg" in output
    assert "sample 5 misses ref_gain_db, match_db" in output


@pytest.mark.parametrize("position", [0, 3])
def test_failing_sample_in_either_place(tmp_path, table, script, position):
    samples = list(PASSING)
    samples.insert(position, (12.5, 5.5, 0.23))
    write_samples(table, tmp_path, samples)
    figures, output = yield_figures(script, tmp_path, 4)
    assert figures["passed"] == 3
    assert figures["failed_sample"] == position + 1
    assert figures["rms_phase_deg_worst_sample"] == position + 1
    assert figures["rms_phase_deg_worst"] == pytest.approx(5.5, abs=1e-4)


@pytest.mark.parametrize("low_first", [True, False])
def test_worst_gain_in_both_orders(tmp_path, table, script, low_first):
    samples = [(3.5, 1.0, 0.2), (9.0, 2.0, 0.2)]
    write_samples(table, tmp_path, samples if low_first else samples[::-1])
    figures, _ = yield_figures(script, tmp_path, 2)
    assert figures["passed"] == 2
    assert figures["ref_gain_db_worst"] == pytest.approx(3.5, abs=1e-4)
    assert figures["ref_gain_db_worst_sample"] == (1 if low_first else 2)


def test_missing_sample_fails(tmp_path, table, script):
    write_samples(table, tmp_path, PASSING)
    status, figures, output = script("mismatch_yield.py", tmp_path, 4)
    assert status != 0 and not figures and "missing: 4" in output


def test_missing_code_fails(tmp_path, table, script):
    write_samples(table, tmp_path, PASSING)
    (tmp_path / "spec" / "ac" / "tt_sample_2" / "sparam_9.txt").unlink()
    status, figures, output = script("mismatch_yield.py", tmp_path, 3)
    assert status != 0 and not figures and "sparam_9" in output


def test_garbled_sample_fails(tmp_path, table, script):
    write_samples(table, tmp_path, PASSING)
    path = tmp_path / "spec" / "ac" / "tt_sample_3" / "sparam_12.txt"
    path.write_text(path.read_text().replace("e-0", "x-0", 1))
    status, figures, _ = script("mismatch_yield.py", tmp_path, 3)
    assert status != 0 and not figures


def test_equal_samples_fail(tmp_path, table, script):
    write_samples(table, tmp_path, PASSING + [PASSING[1]])
    status, figures, output = script("mismatch_yield.py", tmp_path, 4)
    assert status != 0 and not figures and "samples 2 and 4" in output
