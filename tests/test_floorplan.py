# Floorplan of the attenuator's spirals and leads

import os
import subprocess
import sys

import pytest

from conftest import ROOT

import floorplan

CORE = (0.0, 0.0, 170.0, 93.5)
PIN_X = {"IN": 10.5, "M8A": 25.5, "M8B": 29.5, "T8": 44.5, "N1": 57.5, "N2": 70.0, "N3": 82.5,
         "N4": 93.5, "N5": 104.5, "T16": 120.0, "M16A": 138.5, "M16B": 142.5, "OUT": 161.0}
PINS = {name: (x, 93.5) for name, x in PIN_X.items()}
EQUAL = {name: 146.0 for name, _ in floorplan.SPIRALS}


def lengths(leads):
    return {(name, pin): length for name, pin, length in leads}


def test_lead_load_per_micron():
    inductance, capacitance, resistance = floorplan.lead_load(100.0)
    print(f"floorplan: 100 um lead {inductance:.1f} pH, {capacitance:.2f} fF, {resistance:.2f} ohm")
    assert inductance == pytest.approx(48.0)
    assert capacitance == pytest.approx(6.7)
    assert resistance == pytest.approx(0.4)


def test_columns_stand_beside_the_core():
    boxes, leads = floorplan.place(CORE, PINS, EQUAL)
    found = lengths(leads)
    size = floorplan.outer_for(146.0)
    print(f"floorplan: 146 pH spiral {size:.1f} um across, XLIN lead {found[('XLIN', 'IN')]:.1f} um")
    assert found[("XL1", "T8")] == pytest.approx(44.5 + 25.0 + size / 4)
    assert found[("XL1", "N1")] == pytest.approx(57.5 + 25.0 + 3 * size / 4)
    assert found[("XLIN", "IN")] == pytest.approx(10.5 + 25.0 + size + 25.0 + size / 2)
    assert found[("XL6", "T16")] == pytest.approx(170.0 - 120.0 + 25.0 + size / 4)
    assert found[("XL6", "N5")] == pytest.approx(170.0 - 104.5 + 25.0 + 3 * size / 4)
    assert found[("XLOUT", "OUT")] == pytest.approx(170.0 - 161.0 + 25.0 + size + 25.0 + size / 2)
    assert boxes["XL1"][2] == pytest.approx(-25.0)
    assert boxes["XL6"][0] == pytest.approx(195.0)
    assert boxes["XLIN"][3] == pytest.approx(93.5 - size - 25.0)


def test_row_keeps_pin_order_and_clearance():
    boxes, leads = floorplan.place(CORE, PINS, EQUAL)
    lefts = [boxes[name][0] for name in ("XLA8", "XL2", "XL3", "XL4", "XL5", "XLA16")]
    assert lefts == sorted(lefts)
    for first, second in zip(lefts, lefts[1:]):
        assert second - first == pytest.approx(floorplan.outer_for(146.0) + 25.0)
    assert all(length >= 25.0 for name, _, length in leads)


def test_row_follows_the_core():
    _, leads = floorplan.place(CORE, PINS, EQUAL)
    best = sum(length for _, _, length in leads)
    shifted = {name: (x + 30.0, y) for name, (x, y) in PINS.items()}
    _, moved = floorplan.place((30.0, 0.0, 200.0, 93.5), shifted, EQUAL)
    print(f"floorplan: {best:.0f} um of lead, {sum(length for _, _, length in moved):.0f} um with the core moved")
    assert sum(length for _, _, length in moved) == pytest.approx(best, abs=1.0)


def test_larger_spiral_takes_longer_leads():
    _, small = floorplan.place(CORE, PINS, EQUAL)
    larger = dict(EQUAL, XL3=400.0)
    _, large = floorplan.place(CORE, PINS, larger)
    assert sum(length for _, _, length in large) > sum(length for _, _, length in small)


def test_clearance_check_catches_a_crowded_spiral():
    boxes = {"XL1": (0.0, 120.0, 40.0, 160.0), "XL2": (50.0, 120.0, 90.0, 160.0)}
    with pytest.raises(floorplan.FloorplanError):
        floorplan.check_clearance(boxes, CORE, 25.0)
    with pytest.raises(floorplan.FloorplanError):
        floorplan.check_clearance({"XL1": (0.0, 100.0, 40.0, 140.0)}, CORE, 25.0)


def test_fit_gives_the_totals_with_the_leads():
    totals = {"XLIN": 146.0, "XLA8": 250.0, "XL1": 218.0, "XL2": 206.0, "XL3": 184.0, "XL4": 131.0,
              "XL5": 217.0, "XL6": 374.0, "XLA16": 700.0, "XLOUT": 146.0}
    spirals = floorplan.fit(CORE, PINS, totals)
    _, leads = floorplan.place(CORE, PINS, spirals)
    for name, total in totals.items():
        lead = sum(floorplan.lead_load(length)[0] for spiral, _, length in leads if spiral == name)
        assert spirals[name] + lead == pytest.approx(total, abs=1.0)
        assert spirals[name] < total


def test_fit_fails_when_leads_take_the_whole_section():
    totals = dict(EQUAL, XL1=60.0)
    with pytest.raises(floorplan.FloorplanError):
        floorplan.fit(CORE, PINS, totals)


def test_pin_off_the_edge_fails():
    pins = dict(PINS, N3=(82.5, 40.0))
    with pytest.raises(floorplan.FloorplanError):
        floorplan.place(CORE, pins, EQUAL)


def write_core(path, names):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("kvga_att_core")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 170, 93.5))
    layer = layout.layer(*floorplan.RF_PIN_LAYER)
    for name in names:
        top.shapes(layer).insert(db.DText(name, db.DTrans(PIN_X[name], 93.0)))
    layout.write(str(path))


def test_core_pins_read_from_gds(tmp_path):
    path = tmp_path / "core.gds"
    write_core(path, PIN_X)
    box, pins = floorplan.read_core(str(path))
    assert box == pytest.approx((0.0, 0.0, 170.0, 93.5))
    assert pins["N3"] == pytest.approx((82.5, 93.0))


@pytest.mark.parametrize("missing", ["N4", "OUT"])
def test_missing_pin_fails(tmp_path, missing):
    path = tmp_path / "core.gds"
    write_core(path, [name for name in PIN_X if name != missing])
    with pytest.raises(floorplan.FloorplanError):
        floorplan.read_core(str(path))


def test_missing_inductor_fails(tmp_path):
    netlist = tmp_path / "kvga_att.sp"
    netlist.write_text("XL1 A B VSS kvga_ind l=52p\n")
    with pytest.raises(floorplan.FloorplanError):
        floorplan.read_inductances(str(netlist))


def test_project_netlist_prints_every_lead(tmp_path):
    path = tmp_path / "core.gds"
    write_core(path, PIN_X)
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "floorplan.py"), str(path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert done.stdout.count("| XL") == 10 + 18
    assert float(done.stdout.split("lead_um = ")[1]) > 0


@pytest.mark.parametrize("arguments", [[], ["missing.gds"]])
def test_missing_or_garbled_core_fails(arguments, tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "floorplan.py"), *arguments],
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0
