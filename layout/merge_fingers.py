# Merge the fingers of an extracted cell's transistors
#
# Magic writes every finger of a multi-finger transistor as its own device.
# Fingers of one width that share gate, bulk and both diffusion nets are
# folded into one device with m copies, and each diffusion net keeps the
# junction area and perimeter that it had. The kit's ng would not do, because
# its fringe capacitance is divided by ng. pre_layout=0 drops the kit's own
# estimate of the overlap and fringe capacitance, and suits an extraction that finds
# it. Magic's does not, so the core is merged with pre_layout=1.
import argparse
import re
import sys

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
CELL = "kvga_att_core"
PORTS = "IN OUT T8 N1 N2 N3 N4 N5 T16 M8A M8B M16A M16B A0 A1 A2 A3 A4 VG REP REPF REPS VDD VSS"
GROUND = "VSS"
FLOAT_OHMS = "1e15"
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read(path, expected):
    """Header ports, devices (name, nets, model, parameters) and capacitors."""
    ports, devices, capacitors = None, [], []
    with open(path) as netlist:
        lines = []
        for line in netlist:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            fields = line.split("$")[0].split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0] == ".subckt":
                ports = fields[2:]
            elif fields[0] in (".ends", ".end"):
                continue
            elif fields[0][0] in "Xx":
                nets = [field for field in fields[1:] if "=" not in field]
                parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
                devices.append((fields[0], nets[:-1], nets[-1], parameters))
            elif fields[0][0] in "Cc" and len(fields) == 4:
                capacitors.append((fields[1], fields[2], fields[3]))
            else:
                raise NetlistError(f"unexpected line: {line.strip()}")
    if ports is None:
        raise NetlistError(f"{path} has no .subckt line")
    if sorted(ports) != sorted(expected):
        raise NetlistError(f"ports {' '.join(ports)} differ from the schematic's")
    return devices, capacitors


def merge(devices, pre_layout="0"):
    """Fold parallel fingers of each transistor into one device."""
    groups, others = {}, []
    for name, nets, model, parameters in devices:
        if model not in TRANSISTORS:
            others.append((name, nets, model, parameters))
            continue
        drain, gate, source, bulk = nets
        key = (model, parameters["w"], parameters["l"], gate, bulk, frozenset((drain, source)))
        groups.setdefault(key, []).append((drain, source, parameters))

    merged = []
    for (model, width, length, gate, bulk, _), fingers in groups.items():
        drain, source = fingers[0][0], fingers[0][1]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for finger_drain, finger_source, parameters in fingers:
            area[finger_drain] += value(parameters["ad"])
            perimeter[finger_drain] += value(parameters["pd"])
            area[finger_source] += value(parameters["as"])
            perimeter[finger_source] += value(parameters["ps"])
        if drain == source:
            area[drain] /= 2.0
            perimeter[drain] /= 2.0
        value(width), value(length)
        copies = len(fingers)
        parameters = {
            "w": width, "l": length, "m": str(copies),
            "ad": f"{area[drain] / copies * 1e12:.6g}p", "pd": f"{perimeter[drain] / copies * 1e6:.6g}u",
            "as": f"{area[source] / copies * 1e12:.6g}p", "ps": f"{perimeter[source] / copies * 1e6:.6g}u",
            "pre_layout": pre_layout,
        }
        merged.append((f"XM{len(merged)}", [drain, gate, source, bulk], model, parameters))
    return merged, len(sum(groups.values(), []))


def floating(devices, capacitors, ports):
    """Nets that only capacitors reach, which need a path to ground."""
    reached = set()
    for _, nets, _, _ in devices:
        reached.update(nets)
    nets = {net for first, second, _ in capacitors for net in (first, second)}
    return sorted(nets - reached - set(ports) - {"0"})


def write(path, cell, ports, ground, devices, capacitors):
    with open(path, "w") as netlist:
        netlist.write(f"* {cell}, extracted by Magic with its transistor fingers merged\n")
        netlist.write(f".subckt {cell} {' '.join(ports)}\n")
        for name, nets, model, parameters in devices:
            fields = " ".join(f"{key}={text}" for key, text in parameters.items())
            netlist.write(f"{name} {' '.join(nets)} {model} {fields}\n")
        for index, (first, second, capacitance) in enumerate(capacitors):
            netlist.write(f"Cw{index} {first} {second} {capacitance}\n")
        for index, net in enumerate(floating(devices, capacitors, ports)):
            netlist.write(f"Rfloat{index} {net} {ground} {FLOAT_OHMS}\n")
        netlist.write(".ends\n")


def main(source, target, cell=CELL, ports=PORTS.split(), ground=GROUND, pre_layout="0"):
    if ground not in ports:
        raise NetlistError(f"ground {ground} is not one of the ports {' '.join(ports)}")
    devices, capacitors = read(source, ports)
    merged, fingers = merge(devices, pre_layout)
    others = [device for device in devices if device[2] not in TRANSISTORS]
    capacitors = [capacitor for capacitor in capacitors if value(capacitor[2]) > 0]
    write(target, cell, ports, ground, merged + others, capacitors)
    print(f"merge_fingers: {fingers} fingers into {len(merged)} transistors, "
          f"{len(others)} other devices, {len(capacitors)} capacitors, {target}")


def arguments():
    parser = argparse.ArgumentParser(description="Merge the fingers of an extracted cell's transistors")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--ports", default=PORTS, help="the schematic's ports, in order")
    parser.add_argument("--ground", default=GROUND, help="the port that floating nets are tied to")
    parser.add_argument("--pre-layout", default="0", choices=["0", "1"],
                        help="1 adds the kit's overlap and fringe estimate back, for comparison only")
    return parser.parse_args()


if __name__ == "__main__":
    options = arguments()
    try:
        main(options.source, options.target, options.cell, options.ports.split(), options.ground, options.pre_layout)
    except (NetlistError, KeyError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
