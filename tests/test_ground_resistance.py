# Tests of the ground resistance check
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ground_resistance as check  # noqa: E402

CAP_A = 'device csubckt cap_cmim 100 100 101 101  "None" "N1.t0" 10 0 "VSS.t1" -5 100,10'
CAP_B = 'device csubckt cap_cmim 900 100 901 101  "None" "N2.t0" 10 0 "VSS.t2" -5 100,10'
LEG = ('device msubckt sg13_lv_nmos 500 100 501 101  "VSS.t9" "G.t0" 52 0 '
       '"N3.t0" 400 2720,936 "VSS.t3" 400 1520,476')


def network(path, drive_x, lines):
    """Write a .res.ext of one drive point VSS and the given lines."""
    text = ["scale 1000 1 0.5", f'rnode "VSS" 0 0 {drive_x} 0 0'] + lines
    path.write_text("\n".join(text) + "\n")
    return check.read_network(str(path))


def chain(left, right):
    """VSS.t1 -- n0 -- VSS.t2 with the leg's contact leaf on n0; drive at both ends."""
    return [
        'rnode "VSS.t1" 0 0 100 100 0', 'rnode "VSS.n0" 0 0 500 100 0',
        'rnode "VSS.t2" 0 0 900 100 0', 'rnode "VSS.t3" 0 0 500 120 0',
        f'resist "VSS" "{left}" 0.05',
        'resist "VSS.t1" "VSS.n0" 0.2', 'resist "VSS.n0" "VSS.t2" 0.3',
        'resist "VSS.n0" "VSS.t3" 10.0',
        f'resist "{right}" "VSS" 0.0001', CAP_A, CAP_B, LEG,
    ]


def test_series_and_leaf(tmp_path):
    nodes, resistors, devices = network(tmp_path / "a.res.ext", 0, chain("VSS.t1", "VSS.dummy"))
    found = dict(check.terminals(devices, resistors, "VSS", check.LINE_NETS))
    assert found["sg13_lv_nmos to N3 at (500, 100)"] == "VSS.n0"
    values = check.resistance_to(resistors, "VSS", "VSS", list(found.values()))
    figures = dict(zip(found, values))
    assert figures["cap_cmim plate at (100, 100)"] == pytest.approx(0.05)
    assert figures["sg13_lv_nmos to N3 at (500, 100)"] == pytest.approx(0.25)
    assert figures["cap_cmim plate at (900, 100)"] == pytest.approx(0.55)


def test_nearest_pin_and_worst_in_both_orders(tmp_path):
    first = network(tmp_path / "first.res.ext", 0, chain("VSS.t1", "VSS.dummy"))
    second = network(tmp_path / "second.res.ext", 1000, chain("VSS.dummy", "VSS.t2"))
    for runs in ([first, second], [second, first]):
        nearest = check.ground_figures(runs)
        assert nearest["cap_cmim plate at (100, 100)"] == pytest.approx(0.05)
        assert nearest["cap_cmim plate at (900, 100)"] == pytest.approx(0.0001)
        assert nearest["sg13_lv_nmos to N3 at (500, 100)"] == pytest.approx(0.25)
        assert check.worst(list(nearest.items()))[1] == pytest.approx(0.25)
    assert check.worst([("a", 0.1), ("b", 0.4)]) == ("b", 0.4)
    assert check.worst([("b", 0.4), ("a", 0.1)]) == ("b", 0.4)


def test_parallel_paths(tmp_path):
    lines = ['rnode "VSS.t1" 0 0 100 100 0', 'resist "VSS" "VSS.t1" 0.4',
             'resist "VSS.t1" "VSS" 0.4', CAP_A]
    nodes, resistors, devices = network(tmp_path / "p.res.ext", 0, lines)
    assert check.resistance_to(resistors, "VSS", "VSS", ["VSS.t1"]) == [pytest.approx(0.2)]


def test_replica_line(tmp_path):
    path = tmp_path / "r.res.ext"
    path.write_text("\n".join([
        'rnode "REPS" 0 0 0 0 0', 'rnode "REPS.n0" 0 0 5 5 0', 'rnode "REPS.t0" 0 0 5 9 0',
        'resist "REPS" "REPS.n0" 0.12', 'resist "REPS.n0" "REPS.t0" 11.0',
        'device msubckt sg13_lv_nmos 5 5 6 6  "VSS.t4" "VG.t0" 52 0 "REP.t0" 400 1,1 "REPS.t0" 400 1,1',
    ]) + "\n")
    assert check.replica_figure(check.read_network(str(path))) == pytest.approx(0.12)
    netlist = tmp_path / "line.sp"
    netlist.write_text("* lines\nRREPS VSS REPS 0.18\nRREP REP REPC 360m\n")
    assert check.line_resistor(str(netlist), "RREPS") == pytest.approx(0.18)
    assert check.line_resistor(str(netlist), "RREP") == pytest.approx(0.36)
    with pytest.raises(check.CheckError):
        check.line_resistor(str(netlist), "RREPF")


def test_ports(tmp_path):
    path = tmp_path / "core.ext"
    path.write_text('scale 1000 1 0.5\nport "VSS" 16 736 19594 896 19754 m6\nport "REP" 6 1 1 2 2 m3\n')
    boxes = check.read_ports(str(path), "VSS")
    assert boxes == [pytest.approx([3.68, 97.97, 4.48, 98.77])]
    with pytest.raises(check.CheckError):
        check.read_ports(str(path), "REPS")


def test_bad_inputs(tmp_path):
    with pytest.raises(OSError):
        check.read_network(str(tmp_path / "missing.res.ext"))
    garbled = tmp_path / "garbled.res.ext"
    garbled.write_text('rnode "VSS" 0 0 1 1 0\nresist "VSS" "VSS.t1" ohms\n')
    with pytest.raises(check.CheckError):
        check.read_network(str(garbled))
    unknown = tmp_path / "unknown.res.ext"
    unknown.write_text('rnode "VSS" 0 0 1 1 0\nwire "VSS" "VSS.t1" 0.1\n')
    with pytest.raises(check.CheckError):
        check.read_network(str(unknown))
    empty = tmp_path / "empty.res.ext"
    empty.write_text('rnode "VSS" 0 0 1 1 0\n')
    with pytest.raises(check.CheckError):
        check.read_network(str(empty))


def test_broken_networks(tmp_path):
    lines = ['rnode "VSS.t1" 0 0 100 100 0', 'rnode "VSS.t2" 0 0 900 100 0',
             'resist "VSS.t1" "VSS.t2" 0.1', CAP_A]
    nodes, resistors, devices = network(tmp_path / "open.res.ext", 0, lines + ['resist "VSS" "VSS.n7" 0.1'])
    with pytest.raises(check.CheckError):
        check.resistance_to(resistors, "VSS", "VSS", ["VSS.t1"])
    two = network(tmp_path / "two.res.ext", 0, ['rnode "VSS" 0 0 5 5 0', 'resist "VSS" "VSS.t1" 0.1', CAP_A])
    with pytest.raises(check.CheckError):
        check.ground_figures([two])
    none = network(tmp_path / "none.res.ext", 0, ['resist "VSS" "VSS.t1" 0.1'])
    with pytest.raises(check.CheckError):
        check.ground_figures([none])


def test_simulated_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt kvga_att_core IN OUT REP REPS VDD VSS\n"
                       "XC0 IN VSS cap_cmim w=2u l=2u\nXC1 T8A VSS cap_cmim w=9u l=9u\n"
                       "XC2 IN OUT cap_cmim w=2u l=2u\nXM0 IN G VSS VSS sg13_lv_nmos w=2u l=0.13u\n.ends\n")
    assert check.netlist_plates(str(netlist)) == 2
    netlist.write_text(".subckt kvga_att_core IN OUT REP VDD VSS\n.ends\n")
    with pytest.raises(check.CheckError):
        check.netlist_plates(str(netlist))
    netlist.write_text(".subckt other IN VSS REPS\n.ends\n")
    with pytest.raises(check.CheckError):
        check.netlist_plates(str(netlist))
