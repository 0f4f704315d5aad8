# Noise figure known answers and failures

import numpy as np
import pytest

BAND = np.linspace(22.0e9, 23.6e9, 9)
SOURCE_NOISE = 4 * 1.380649e-23 * 290.0 * 50.0


def density(noise_factor):
    """Input noise density of a chain with this noise factor and a noiseless source."""
    return np.sqrt((noise_factor - 1) * SOURCE_NOISE)


def write_code(table, folder, code, factors, gain):
    inoise = np.array([density(factors.get(index, 2.0)) for index in range(len(BAND))])
    table(folder / f"noise_{code}.txt", "frequency", BAND,
          {"inoise_spectrum": inoise, "onoise_spectrum": inoise * gain / 2})


def write_both(table, folder):
    write_code(table, folder, 0, {0: 4.0, 4: 2.0, 8: 10 ** 0.35}, 10 ** (14 / 20))
    write_code(table, folder, 31, {0: 100.0, 4: 10 ** 1.9, 8: 200.0}, 10 ** (-17 / 20))


def test_known_noise_figures(tmp_path, table, script):
    write_both(table, tmp_path)
    code, figures, output = script("noise_figure.py", tmp_path)
    assert code == 0, output
    assert figures["nf0_22p0_db"] == pytest.approx(10 * np.log10(4.0), abs=1e-6)
    assert figures["nf0_22p8_db"] == pytest.approx(3.0103, abs=1e-4)
    assert figures["nf0_23p6_db"] == pytest.approx(3.5, abs=1e-6)
    assert figures["nf31_22p0_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["nf31_22p8_db"] == pytest.approx(19.0, abs=1e-6)
    assert figures["nf31_23p6_db"] == pytest.approx(10 * np.log10(200.0), abs=1e-6)
    assert figures["gain0_22p8_db"] == pytest.approx(14.0, abs=1e-6)
    assert figures["gain31_22p8_db"] == pytest.approx(-17.0, abs=1e-6)


def test_a_noiseless_chain_reads_zero_db(tmp_path, table, script):
    for code in (0, 31):
        table(tmp_path / f"noise_{code}.txt", "frequency", BAND,
              {"inoise_spectrum": np.full(9, 1e-15), "onoise_spectrum": np.full(9, 1e-15)})
    code, figures, output = script("noise_figure.py", tmp_path)
    assert code == 0, output
    assert figures["nf0_22p8_db"] == pytest.approx(0.0, abs=1e-6)


def test_table_has_a_row_a_corner(tmp_path, table, script):
    for corner in ("tt", "ss_hot"):
        folder = tmp_path / "spec" / "noise" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* kvga_att_core, extracted by Magic\n")
        write_both(table, folder)
    code, _, output = script("noise_figure.py", "table", tmp_path)
    assert code == 0, output
    rows = [line.split("|")[1:-1] for line in output.splitlines() if line.startswith("| ") and "Corner" not in line]
    assert [row[0].strip() for row in rows] == ["tt", "ss_hot"]
    assert [float(cell) for cell in rows[0][1:]] == [6.02, 3.01, 3.5, 20.0, 19.0, 23.01, 14.0]


def test_missing_code_fails(tmp_path, table, script):
    write_code(table, tmp_path, 0, {}, 5.0)
    code, figures, output = script("noise_figure.py", tmp_path)
    assert code != 0 and not figures and "noise_31" in output


def test_garbled_file_fails(tmp_path, table, script):
    write_both(table, tmp_path)
    path = tmp_path / "noise_31.txt"
    path.write_text(path.read_text().replace("e-", "q-", 1))
    code, figures, _ = script("noise_figure.py", tmp_path)
    assert code != 0 and not figures


def test_zero_density_fails(tmp_path, table, script):
    write_both(table, tmp_path)
    table(tmp_path / "noise_0.txt", "frequency", BAND, {"inoise_spectrum": np.zeros(9), "onoise_spectrum": np.ones(9)})
    code, figures, _ = script("noise_figure.py", tmp_path)
    assert code != 0 and not figures


def test_band_without_its_edges_fails(tmp_path, table, script):
    for code in (0, 31):
        table(tmp_path / f"noise_{code}.txt", "frequency", np.linspace(22.2e9, 23.4e9, 7),
              {"inoise_spectrum": np.ones(7) * 1e-9, "onoise_spectrum": np.ones(7) * 1e-9})
    code, figures, _ = script("noise_figure.py", tmp_path)
    assert code != 0 and not figures


def test_table_of_an_empty_run_fails(tmp_path, script):
    code, _, _ = script("noise_figure.py", "table", tmp_path)
    assert code != 0
