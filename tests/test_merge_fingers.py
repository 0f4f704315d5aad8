# Finger merging of the extracted core

import os
import subprocess
import sys

import pytest

from conftest import ROOT

MERGE = os.path.join(ROOT, "layout", "merge_fingers.py")
CASE = os.path.join(ROOT, "tests", "cases", "fingers.spice")


def merge(source, target):
    return subprocess.run([sys.executable, MERGE, str(source), str(target)], capture_output=True, text=True)


def devices(path):
    found = {}
    for line in open(path):
        fields = line.split()
        if fields and fields[0][0] in "XR":
            found[fields[0]] = (fields[1:], dict(field.split("=") for field in fields if "=" in field))
    return found


def test_fingers_fold_into_copies(tmp_path):
    print("merge: two fingers, one of them turned round")
    done = merge(CASE, tmp_path / "core.spice")
    assert done.returncode == 0, done.stderr
    found = devices(tmp_path / "core.spice")
    switch = [entry for entry in found.values() if "sg13_lv_nmos" in entry[0]]
    assert len(switch) == 1
    nets, parameters = switch[0]
    assert nets[:4] == ["T8", "a_10_20#", "IN", "VSS"]
    assert parameters["m"] == "2" and parameters["w"] == "2u" and parameters["pre_layout"] == "0"

    # Each diffusion net keeps its own junction, averaged over the copies
    assert parameters["ad"] == "0.5p" and parameters["pd"] == "2.7u"
    assert parameters["as"] == "0.4p" and parameters["ps"] == "2.5u"


def test_ports_follow_the_schematic(tmp_path):
    assert merge(CASE, tmp_path / "core.spice").returncode == 0
    header = [line for line in open(tmp_path / "core.spice") if line.startswith(".subckt")][0]
    assert header.split()[1:4] == ["kvga_att_core", "IN", "OUT"]
    assert header.split()[-1] == "VSS"


def test_floating_nets_get_a_path_and_zero_capacitors_go(tmp_path):
    assert merge(CASE, tmp_path / "core.spice").returncode == 0
    text = open(tmp_path / "core.spice").read()
    assert "Rfloat0 a_50_60# VSS 1e15" in text
    assert "OUT VSS 0\n" not in text
    assert text.count("\nCw") == 2


@pytest.mark.parametrize("change", [
    ("ps=2.68u w=1u", "ps=2.68u w=1x"),
    ("C0 IN a_50_60# 0.25f", "C0 IN a_50_60# 0.25x"),
    (" VSS VG VDD", " VSS VG"),
    ("C1 T8 VSS 1.5f", "Q1 T8 VSS 1.5f"),
])
def test_garbled_netlist_fails(tmp_path, change):
    source = tmp_path / "garbled.spice"
    source.write_text(open(CASE).read().replace(*change))
    done = merge(source, tmp_path / "core.spice")
    print(f"merge: {change[1]!r} gives {done.stderr.strip()}")
    assert done.returncode != 0


def test_missing_netlist_fails(tmp_path):
    assert merge(tmp_path / "absent.spice", tmp_path / "core.spice").returncode != 0


def switch_case(tmp_path):
    """The case's two fingers as a cell of their own, with a stub that only a capacitor reaches."""
    source = tmp_path / "switch_flat.spice"
    source.write_text(".subckt kvga_switch_flat D S G B\n"
                      "X0 D G S B sg13_lv_nmos ad=0.4p pd=2.4u as=0.3p ps=2.2u w=2u l=0.13u\n"
                      "X1 S G D B sg13_lv_nmos ad=0.5p pd=2.8u as=0.6p ps=3u w=2u l=0.13u\n"
                      "C0 D a_50_60# 0.25f\nC1 S B 1.5f\n.ends\n")
    return source


def test_other_cell_takes_its_own_ports(tmp_path):
    print("merge: a switch cell with ports D G S B")
    done = subprocess.run([sys.executable, MERGE, str(switch_case(tmp_path)), str(tmp_path / "switch.spice"),
                           "--cell", "kvga_switch", "--ports", "D G S B", "--ground", "B"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = open(tmp_path / "switch.spice").read()
    assert ".subckt kvga_switch D G S B\n" in text
    assert "Rfloat0 a_50_60# B 1e15" in text
    nets, parameters = [entry for entry in devices(tmp_path / "switch.spice").values() if "sg13_lv_nmos" in entry[0]][0]
    assert nets[:4] == ["D", "G", "S", "B"] and parameters["m"] == "2"
    assert parameters["ad"] == "0.5p" and parameters["as"] == "0.4p"


@pytest.mark.parametrize("options", [
    ["--cell", "kvga_switch"],
    ["--cell", "kvga_switch", "--ports", "D G S"],
    ["--cell", "kvga_switch", "--ports", "D G S B", "--ground", "VSS"],
])
def test_other_cell_with_wrong_ports_fails(tmp_path, options):
    done = subprocess.run([sys.executable, MERGE, str(switch_case(tmp_path)), str(tmp_path / "switch.spice"), *options],
                          capture_output=True, text=True)
    print(f"merge: {' '.join(options)} gives {done.stderr.strip()}")
    assert done.returncode != 0


def test_pre_layout_on_request(tmp_path):
    done = subprocess.run([sys.executable, MERGE, str(CASE), str(tmp_path / "core.spice"), "--pre-layout", "1"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    parameters = [entry for entry in devices(tmp_path / "core.spice").values() if "sg13_lv_nmos" in entry[0]][0][1]
    assert parameters["pre_layout"] == "1" and parameters["m"] == "2"
