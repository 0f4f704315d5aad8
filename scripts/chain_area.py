# Area estimate of the chain
#
# The attenuator core is drawn. The inductors are sized here as two-turn
# octagonal spirals by the modified Wheeler expression of Mohan et al.,
# "Simple Accurate Expressions for Planar Spiral Inductances" (IEEE Journal
# of Solid-State Circuits, 1999, Section II), each with a square keep-out.
# The blocks that are not drawn are counted as their cap_cmim area times an
# allowance for devices and wiring.
import math
import re
import sys

MU0 = 4e-7 * math.pi
K1, K2 = 2.25, 3.55
TURNS = 2
TRACE_UM = 6.0
SPACE_UM = 2.0
KEEP_OUT_UM = 25.0
ALLOWANCE = 1.5
INDUCTOR_FILES = ("spice/kvga.sp", "spice/kvga_att.sp")
BLOCK_FILES = ("spice/kvga_amp.sp", "spice/kvga_bias.sp", "spice/kvga_ron.sp")


class AreaError(Exception):
    pass


def wheeler_ph(outer_um, turns=TURNS, trace_um=TRACE_UM, space_um=SPACE_UM):
    """Inductance of an octagonal spiral of this outer diameter, in pH."""
    inner = outer_um - 2 * (turns * trace_um + (turns - 1) * space_um)
    if inner <= 0:
        raise AreaError(f"a {outer_um} um spiral of {turns} turns has no inner opening")
    average = (outer_um + inner) / 2
    fill = (outer_um - inner) / (outer_um + inner)
    return 1e12 * K1 * MU0 * turns ** 2 * average * 1e-6 / (1 + K2 * fill)


def outer_for(inductance_ph):
    """Outer diameter in um that gives the inductance, by bisection."""
    low, high = 2 * (TURNS * TRACE_UM + (TURNS - 1) * SPACE_UM) + 0.01, 2000.0
    if not wheeler_ph(low) < inductance_ph < wheeler_ph(high):
        raise AreaError(f"{inductance_ph} pH is out of reach of the spiral")
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if wheeler_ph(middle) < inductance_ph else (low, middle)
    return (low + high) / 2


def instances(path, pattern):
    with open(path) as handle:
        return re.findall(pattern, handle.read(), re.M)


def main(core_um2):
    rows, total = [], core_um2
    print(f"chain_area: drawn core {core_um2:,.0f} um2")

    # Size every lumped inductor
    for path in INDUCTOR_FILES:
        for name, value in instances(path, r"^(X\w+) \S+ \S+ \S+ kvga_ind l=([0-9.]+)p"):
            outer = outer_for(float(value))
            footprint = (outer + 2 * KEEP_OUT_UM) ** 2
            total += footprint
            rows.append((f"{path.split('/')[-1]} {name}", float(value), outer, footprint))
    if not rows:
        raise AreaError("no kvga_ind instance found")

    # Count the blocks that are not drawn by their capacitors
    for path in BLOCK_FILES:
        plates = instances(path, r"^X\w+ \S+ \S+ cap_cmim w=([0-9.]+)u l=([0-9.]+)u")
        area = ALLOWANCE * sum(float(width) * float(length) for width, length in plates)
        total += area
        print(f"chain_area: {path} {area:,.0f} um2 ({len(plates)} capacitors, allowance {ALLOWANCE})")

    print("| Inductor | L (pH) | Outer diameter (um) | Footprint (um2) |")
    print("|---|---|---|---|")
    for name, value, outer, footprint in rows:
        print(f"| {name} | {value:g} | {outer:.0f} | {footprint:,.0f} |")
    print(f"chain_area_um2 = {total:.0f}")


if __name__ == "__main__":
    try:
        main(float(sys.argv[1]))
    except (AreaError, IndexError, ValueError, OSError) as error:
        print(f"chain_area: {error}", file=sys.stderr)
        sys.exit(1)
