# Floorplan of the attenuator's spirals and leads
#
# Every spiral of kvga_att keeps KEEP_OUT_UM of clear space to the core and to the
# next spiral. The spirals of the two end sections and the port spirals stand in a
# column beside each end of the core, the first with its top level with the core's RF
# edge. The other line spirals sit in one row above that edge, in the order of their
# pins, so that no two leads cross, and the row is slid along the edge to the least sum
# of squared lead lengths, which keeps the longest lead short. The pi sections' arm
# spirals take the ends of that row, so their leads cross those of the end sections,
# on TopMetal1 under TopMetal2. The terminals of a spiral
# are on its side that faces the core, a quarter of its diameter either side of its
# centre. Leads run Manhattan from a core pin to a terminal, through the keep-out
# channel around the core.
#
# The leads are TopMetal2, 5 um wide, over the Metal1 ground plane about 9.7 um below
# (oxide, er 4.1). As a microstrip that is about 85 ohm at an effective er of 2.9,
# which gives the per-micron figures below. The resistance is the sheet resistance of
# TopMetal2 (11 mohm/sq) raised 1.8 times for the skin depth at 23 GHz.
import argparse
import re
import sys

from chain_area import AreaError, outer_for

KEEP_OUT_UM = 25.0
LEAD_PH_PER_UM = 0.48
LEAD_FF_PER_UM = 0.067
LEAD_OHM_PER_UM = 0.004
RF_PINS = ("IN", "M8A", "M8B", "T8", "N1", "N2", "N3", "N4", "N5", "T16", "M16A", "M16B", "OUT")
RF_PIN_LAYER = (126, 25)
SPIRALS = (
    ("XLIN", ("IN",)),
    ("XLA8", ("M8A", "M8B")),
    ("XL1", ("T8", "N1")),
    ("XL2", ("N1", "N2")),
    ("XL3", ("N2", "N3")),
    ("XL4", ("N3", "N4")),
    ("XL5", ("N4", "N5")),
    ("XL6", ("N5", "T16")),
    ("XLA16", ("M16A", "M16B")),
    ("XLOUT", ("OUT",)),
)
# Columns beside the core, from the RF edge down
COLUMNS = {"left": ("XL1", "XLIN"), "right": ("XL6", "XLOUT")}
SLIDE_STEP_UM = 0.5
MIN_SPIRAL_PH = 40.0


class FloorplanError(Exception):
    pass


def read_core(path):
    """Core box (x0, y0, x1, y1) and RF pin positions from the drawn GDS, in um."""
    try:
        import klayout.db as db
    except ImportError as error:
        raise FloorplanError(f"the klayout module is missing: {error}") from None
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise FloorplanError(f"{path} can't be read: {error}") from None
    top = layout.top_cell()
    if top is None:
        raise FloorplanError(f"{path} has no top cell")
    box = top.bbox().to_dtype(layout.dbu)
    pins = {}
    layer = layout.find_layer(*RF_PIN_LAYER)
    if layer is not None:
        for shape in top.shapes(layer).each():
            if shape.is_text():
                text = shape.text.to_dtype(layout.dbu)
                pins[text.string] = (text.x, text.y)
    missing = [name for name in RF_PINS if name not in pins]
    if missing:
        raise FloorplanError(f"{path} has no RF pin {', '.join(missing)}")
    return (box.left, box.bottom, box.right, box.top), pins


def read_inductances(path):
    """Spiral inductance of each kvga_ind instance, in pH."""
    with open(path) as handle:
        found = dict(re.findall(r"^(X\w+) .*\bkvga_ind l=([0-9.]+)p", handle.read(), re.M))
    missing = [name for name, _ in SPIRALS if name not in found]
    if missing:
        raise FloorplanError(f"{path} has no kvga_ind {', '.join(missing)}")
    return {name: float(found[name]) for name, _ in SPIRALS}


def place(core, pins, inductances, keep_out=KEEP_OUT_UM):
    """Spiral boxes and the leads as rows of (spiral, pin, length in um)."""
    x0, _, x1, top = core
    for name, spiral_pins in SPIRALS:
        for pin in spiral_pins:
            if abs(pins[pin][1] - top) > 1.0:
                raise FloorplanError(f"pin {pin} is not on the core's top edge")
    outer = {name: outer_for(inductances[name]) for name, _ in SPIRALS}
    pins_of = dict(SPIRALS)
    boxes, leads = {}, []

    # Stack each column down from the RF edge, its terminals facing the core
    for side, names in COLUMNS.items():
        edge = x0 - keep_out if side == "left" else x1 + keep_out
        spiral_top = top
        for name in names:
            size = outer[name]
            left = edge - size if side == "left" else edge
            boxes[name] = (left, spiral_top - size, left + size, spiral_top)
            centre = spiral_top - size / 2
            terminals = (centre,) if len(pins_of[name]) == 1 else (centre + size / 4, centre - size / 4)
            # the pin nearer the corner takes the upper terminal
            ordered = sorted(pins_of[name], key=lambda pin: abs(pins[pin][0] - edge))
            for pin, terminal in zip(ordered, terminals):
                leads.append((name, pin, abs(pins[pin][0] - edge) + top - terminal))
            spiral_top -= size + keep_out

    # Pack the other line spirals in one row, and slide it to the least squared lead
    stacked = {name for names in COLUMNS.values() for name in names}
    row = [(name, spiral_pins) for name, spiral_pins in SPIRALS if name not in stacked]
    offsets, position = [], 0.0
    for name, _ in row:
        offsets.append(position)
        position += outer[name] + keep_out
    span = position - keep_out

    def row_leads(start):
        rows = []
        for (name, (left_pin, right_pin)), offset in zip(row, offsets):
            centre = start + offset + outer[name] / 2
            for pin, terminal in ((left_pin, centre - outer[name] / 4), (right_pin, centre + outer[name] / 4)):
                rows.append((name, pin, abs(pins[pin][0] - terminal) + keep_out))
        return rows

    low, high = x0 - span, x1
    steps = int((high - low) / SLIDE_STEP_UM) + 1
    start = min((low + step * SLIDE_STEP_UM for step in range(steps)),
                key=lambda value: sum(length ** 2 for _, _, length in row_leads(value)))
    for (name, _), offset in zip(row, offsets):
        left = start + offset
        boxes[name] = (left, top + keep_out, left + outer[name], top + keep_out + outer[name])
    leads += row_leads(start)
    check_clearance(boxes, core, keep_out)
    return boxes, leads


def check_clearance(boxes, core, keep_out):
    """Fail if a spiral comes within the keep-out of the core or of another spiral."""
    def gap(first, second):
        dx = max(second[0] - first[2], first[0] - second[2], 0.0)
        dy = max(second[1] - first[3], first[1] - second[3], 0.0)
        return max(dx, dy)

    names = sorted(boxes)
    for index, name in enumerate(names):
        if gap(boxes[name], core) < keep_out - 1e-6:
            raise FloorplanError(f"{name} is within {keep_out} um of the core")
        for other in names[index + 1:]:
            if gap(boxes[name], boxes[other]) < keep_out - 1e-6:
                raise FloorplanError(f"{name} and {other} are within {keep_out} um of each other")


def lead_load(length):
    """Inductance (pH), capacitance (fF) and resistance (ohm) of a lead."""
    return length * LEAD_PH_PER_UM, length * LEAD_FF_PER_UM, length * LEAD_OHM_PER_UM


def print_table(boxes, leads, inductances):
    print("| Spiral | L (pH) | Outer diameter (um) | Centre x, y (um) |")
    print("|---|---|---|---|")
    for name, _ in SPIRALS:
        left, bottom, right, top = boxes[name]
        print(f"| {name} | {inductances[name]:g} | {right - left:.0f} | {(left + right) / 2:.0f}, {(bottom + top) / 2:.0f} |")
    print("| Lead | Length (um) | L (pH) | C (fF) | R (ohm) |")
    print("|---|---|---|---|---|")
    for name, pin, length in leads:
        inductance, capacitance, resistance = lead_load(length)
        print(f"| {name} at {pin} | {length:.0f} | {inductance:.1f} | {capacitance:.1f} | {resistance:.2f} |")
    for name, _ in SPIRALS:
        total = inductances[name] + sum(lead_load(length)[0] for spiral, _, length in leads if spiral == name)
        print(f"floorplan: {name} spiral {inductances[name]:g} pH, with its leads {total:.0f} pH")


def fit(core, pins, totals, rounds=40):
    """Spiral inductances that give each spiral with its leads the total asked, in pH."""
    spirals = dict(totals)
    for _ in range(rounds):
        _, leads = place(core, pins, spirals)
        lead = {name: sum(lead_load(length)[0] for spiral, _, length in leads if spiral == name) for name in spirals}
        wanted = {name: totals[name] - lead[name] for name in spirals}
        if all(abs(wanted[name] - spirals[name]) < 0.5 for name in spirals):
            short = [name for name, value in wanted.items() if value < MIN_SPIRAL_PH]
            if short:
                raise FloorplanError(f"the leads of {', '.join(short)} leave less than {MIN_SPIRAL_PH:g} pH for the spiral")
            return wanted
        spirals = {name: max((spirals[name] + wanted[name]) / 2, MIN_SPIRAL_PH) for name in spirals}
    raise FloorplanError(f"the spirals did not settle in {rounds} rounds")


def main(arguments):
    parser = argparse.ArgumentParser(description="place the attenuator's spirals and print their leads")
    parser.add_argument("gds", help="the drawn core")
    parser.add_argument("netlist", nargs="?", default="spice/kvga_att.sp")
    parser.add_argument("--fit", action="store_true",
                        help="take the netlist's values as totals with the leads, and print the spirals that give them")
    options = parser.parse_args(arguments)
    core, pins = read_core(options.gds)
    print(f"floorplan: core {core[2] - core[0]:.1f} by {core[3] - core[1]:.1f} um, {len(pins)} pins")
    inductances = read_inductances(options.netlist)
    if options.fit:
        inductances = {name: round(value) for name, value in fit(core, pins, inductances).items()}
    boxes, leads = place(core, pins, inductances)
    print_table(boxes, leads, inductances)
    print(f"lead_um = {sum(length for _, _, length in leads):.0f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (FloorplanError, AreaError, OSError) as error:
        print(f"floorplan: {error}", file=sys.stderr)
        sys.exit(1)
