# Touchstone writer known answers and failures

import numpy as np
import pytest

from benchdata import BenchDataError
from touchstone import OPTION_LINE, read_touchstone, write_touchstone

BAND = np.linspace(22.0e9, 23.6e9, 9)
EXTRACTED = "* The cells of bench ac\n* kvga_att_core, extracted by Magic\n.subckt kvga_att_core IN OUT\n.ends\n"
SCHEMATIC = "* The cells of bench ac\n.subckt kvga_att_core IN OUT T8\n.ends\n"


def known(code):
    """A distinct S-matrix for each code, with every entry different."""
    points = np.arange(len(BAND))
    return {
        "s_1_1": 0.1 + 0.001 * code + 1j * (0.01 * points - 0.03),
        "s_2_1": (3.0 - 0.09 * code) * np.exp(1j * (0.4 + 0.02 * code + 0.05 * points)),
        "s_1_2": 0.003 * points + 0.0001 * code - 1j * 0.007,
        "s_2_2": -0.2 + 1j * (0.15 + 0.002 * code) + 0.004 * points,
    }


def make_run(table, root, corners, netlist=EXTRACTED, report=False):
    for corner in corners:
        folder = root / "spec" / "ac" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(netlist)
        for code in range(32):
            table(folder / f"sparam_{code}.txt", "frequency", BAND, known(code))
    if report:
        (root / "report.json").write_text("{}\n")


def test_known_matrix_reads_back_exactly(tmp_path):
    s = known(13)
    write_touchstone(tmp_path / "state.s2p", BAND, s, ["code 13"])
    frequency, read, comments = read_touchstone(tmp_path / "state.s2p")
    assert np.array_equal(frequency, BAND)
    for name in s:
        assert np.array_equal(read[name], s[name]), name
    assert comments == ["code 13"]


def test_line_holds_s11_s21_s12_s22_in_that_order(tmp_path):
    s = {"s_1_1": np.array([1 + 2j]), "s_2_1": np.array([3 + 4j]), "s_1_2": np.array([5 + 6j]),
         "s_2_2": np.array([7 + 8j])}
    write_touchstone(tmp_path / "state.s2p", np.array([22.8e9]), s)
    lines = (tmp_path / "state.s2p").read_text().splitlines()
    assert lines[0] == OPTION_LINE == "# GHZ S RI R 50"
    assert [float(word) for word in lines[1].split()] == [22.8, 1, 2, 3, 4, 5, 6, 7, 8]


def test_swapped_transmission_columns_are_seen(tmp_path):
    s = known(5)
    write_touchstone(tmp_path / "state.s2p", BAND, s)
    lines = (tmp_path / "state.s2p").read_text().splitlines()
    swapped = [lines[0]] + [" ".join(np.array(line.split())[[0, 1, 2, 5, 6, 3, 4, 7, 8]]) for line in lines[1:]]
    (tmp_path / "swapped.s2p").write_text("\n".join(swapped) + "\n")
    _, read, _ = read_touchstone(tmp_path / "swapped.s2p")
    assert not np.allclose(read["s_2_1"], s["s_2_1"])
    assert np.array_equal(read["s_2_1"], s["s_1_2"])


def test_run_writes_every_state_of_every_corner(tmp_path, table, script):
    make_run(table, tmp_path / "run", ["tt", "ss_hot"], report=True)
    code, _, output = script("touchstone.py", tmp_path / "run", tmp_path / "out")
    assert code == 0, output
    for corner in ("tt", "ss_hot"):
        for state in (0, 17, 31):
            frequency, read, comments = read_touchstone(tmp_path / "out" / corner / f"kvga_code{state:02d}.s2p")
            assert np.allclose(frequency, BAND, rtol=0, atol=1e-3)
            for name, values in known(state).items():
                assert np.allclose(read[name], values, rtol=1e-9, atol=1e-12), (corner, state, name)
            assert f"run: signoff run, {tmp_path / 'run' / 'spec' / 'ac' / corner}" in comments
            assert "core: extracted" in comments
    assert len(list((tmp_path / "out" / "tt").glob("*.s2p"))) == 32
    print(output)


def test_samples_are_left_out(tmp_path, table, script):
    make_run(table, tmp_path / "run", ["tt", "tt_sample_3", "ff_cold"], report=True)
    code, _, output = script("touchstone.py", tmp_path / "run", tmp_path / "out")
    assert code == 0, output
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["ff_cold", "tt"]
    assert "left out 1 sample" in output


def test_sim_folder_and_schematic_core_are_named(tmp_path, table, script):
    make_run(table, tmp_path / "run", ["tt"], netlist=SCHEMATIC)
    code, _, output = script("touchstone.py", tmp_path / "run", tmp_path / "out")
    assert code == 0, output
    _, _, comments = read_touchstone(tmp_path / "out" / "tt" / "kvga_code00.s2p")
    assert any(line.startswith("run: signoff sim,") for line in comments)
    assert "core: schematic" in comments


def test_missing_state_fails(tmp_path, table, script):
    make_run(table, tmp_path / "run", ["tt"])
    (tmp_path / "run" / "spec" / "ac" / "tt" / "sparam_22.txt").unlink()
    code, _, output = script("touchstone.py", tmp_path / "run", tmp_path / "out")
    assert code != 0 and "sparam_22" in output


def test_garbled_state_fails(tmp_path, table, script):
    make_run(table, tmp_path / "run", ["tt"])
    path = tmp_path / "run" / "spec" / "ac" / "tt" / "sparam_9.txt"
    path.write_text(path.read_text().replace("e-0", "x-0", 1))
    code, _, _ = script("touchstone.py", tmp_path / "run", tmp_path / "out")
    assert code != 0


@pytest.mark.parametrize("layout", ["no folder", "no corner", "no cells"])
def test_missing_run_fails(tmp_path, table, script, layout):
    if layout == "no corner":
        (tmp_path / "run" / "spec" / "ac").mkdir(parents=True)
    elif layout == "no cells":
        make_run(table, tmp_path / "run", ["tt"])
        (tmp_path / "run" / "spec" / "ac" / "tt" / "cells.spice").unlink()
    code, _, _ = script("touchstone.py", tmp_path / "run", tmp_path / "out")
    assert code != 0


@pytest.mark.parametrize("change", [
    lambda text: text.replace("# GHZ S RI R 50", "# GHZ S MA R 50"),
    lambda text: text.replace("# GHZ S RI R 50\n", ""),
    lambda text: text.rsplit(" ", 1)[0] + "\n",
    lambda text: text.replace("22.2", "22.2x"),
    lambda text: "! nothing\n# GHZ S RI R 50\n",
])
def test_garbled_touchstone_fails(tmp_path, change):
    write_touchstone(tmp_path / "state.s2p", BAND, known(3))
    path = tmp_path / "state.s2p"
    path.write_text(change(path.read_text()))
    with pytest.raises(BenchDataError):
        read_touchstone(path)
