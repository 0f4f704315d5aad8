# Ground and replica line resistance of the drawn core
import os
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

# Keep numpy to one thread a solve, as every run on this machine is
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
import numpy as np  # noqa: E402

GROUND = "VSS"
REPLICA_SOURCE = "REPS"
LINE_NETS = {"IN", "OUT", "T8", "T16", "N1", "N2", "N3", "N4", "N5"}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPACITOR = "cap_cmim"
NODE = re.compile(r"^(.+)\.[tn]\d+$")


class CheckError(Exception):
    pass


def net_of(node):
    match = NODE.match(node)
    return match.group(1) if match else node


def read_ports(path, net):
    """Boxes (um) of every port label of a net in a Magic .ext file."""
    scale, boxes = None, []
    with open(path) as ext:
        for line in ext:
            fields = shlex.split(line)
            if not fields:
                continue
            if fields[0] == "scale":
                scale = float(fields[3]) / 100.0
            elif fields[0] == "port" and fields[1] == net:
                boxes.append([int(value) for value in fields[3:7]])
    if scale is None:
        raise CheckError(f"{path} has no scale line")
    if not boxes:
        raise CheckError(f"{path} has no port {net}")
    return [[value * scale for value in box] for box in boxes]


def read_network(path):
    """Nodes with their places, resistors and devices of a Magic .res.ext file."""
    nodes, resistors, devices = {}, [], []
    with open(path) as ext:
        for number, line in enumerate(ext, 1):
            try:
                fields = shlex.split(line)
            except ValueError:
                raise CheckError(f"{path}:{number}: unreadable line")
            if not fields:
                continue
            try:
                if fields[0] == "rnode":
                    nodes.setdefault(fields[1], []).append((int(fields[4]), int(fields[5])))
                elif fields[0] == "resist":
                    resistors.append((fields[1], fields[2], float(fields[3])))
                elif fields[0] == "device":
                    place = tuple(int(value) for value in fields[3:5])
                    devices.append((fields[2], place, fields[7], fields[8::3]))
                elif fields[0] not in ("scale", "killnode"):
                    raise CheckError(f"{path}:{number}: unexpected line: {line.strip()}")
            except (IndexError, ValueError):
                raise CheckError(f"{path}:{number}: unreadable line: {line.strip()}")
    if not resistors:
        raise CheckError(f"{path} has no resistors")
    return nodes, resistors, devices


def terminals(devices, resistors, net, far_nets):
    """Ground terminals to judge: capacitor plates and MOS diffusions whose other side is a line net.

    A MOS diffusion is taken where it joins the wiring, past the leaf resistor of its own
    contacts and finger, because the replica has that resistance too and the loop holds it.
    """
    links = {}
    for first, second, _ in resistors:
        links.setdefault(first, []).append(second)
        links.setdefault(second, []).append(first)
    found = []
    for model, place, _, nodes in devices:
        if model == CAPACITOR:
            for node in nodes:
                if net_of(node) == net:
                    found.append((f"{model} plate at {place}", node))
        elif model in MOS and len(nodes) == 3:
            diffusions = nodes[1:]
            for index, node in enumerate(diffusions):
                other = net_of(diffusions[1 - index])
                if net_of(node) != net or other not in far_nets:
                    continue
                if len(links.get(node, [])) == 1:
                    node = links[node][0]
                found.append((f"{model} to {other} at {place}", node))
    return found


def resistance_to(resistors, net, drive, targets):
    """Resistance from each target node to the drive point, across the net's resistors."""
    inside = [(a, b, r) for a, b, r in resistors if net_of(a) == net and net_of(b) == net]
    names = sorted({node for a, b, _ in inside for node in (a, b)})
    if drive not in names:
        raise CheckError(f"the drive point {drive} is not in the network of {net}")
    index = {name: number for number, name in enumerate(name for name in names if name != drive)}
    size = len(index)
    conductance = np.zeros((size, size))
    for a, b, r in inside:
        if r <= 0:
            raise CheckError(f"resistor {a} {b} of {r} ohm")
        g = 1.0 / r
        for node, other in ((a, b), (b, a)):
            if node in index:
                conductance[index[node], index[node]] += g
                if other in index:
                    conductance[index[node], index[other]] -= g
    missing = [node for node in targets if node != drive and node not in index]
    if missing:
        raise CheckError(f"{len(missing)} terminals are not in the network of {net}, e.g. {missing[0]}")
    columns = [index[node] for node in targets if node != drive]
    injection = np.zeros((size, len(columns)))
    for column, row in enumerate(columns):
        injection[row, column] = 1.0
    try:
        voltage = np.linalg.solve(conductance, injection)
    except np.linalg.LinAlgError:
        raise CheckError(f"the network of {net} does not reach its drive point everywhere")
    values = iter(voltage[row, column] for column, row in enumerate(columns))
    return [0.0 if node == drive else next(values) for node in targets]


def worst(figures):
    """Largest of (name, ohms) pairs."""
    if not figures:
        raise CheckError("no terminal to judge")
    return max(figures, key=lambda item: item[1])


def ground_figures(runs):
    """Each terminal's resistance to its nearest ground pin, one run per pin."""
    nearest = {}
    for nodes, resistors, devices in runs:
        if len(nodes.get(GROUND, [])) != 1:
            raise CheckError(f"a run has {len(nodes.get(GROUND, []))} drive points of {GROUND}, not one")
        found = terminals(devices, resistors, GROUND, LINE_NETS)
        values = resistance_to(resistors, GROUND, GROUND, [node for _, node in found])
        for (name, _), value in zip(found, values):
            nearest[name] = min(value, nearest.get(name, float("inf")))
    if not nearest:
        raise CheckError("no capacitor plate or leg source on the ground net")
    return nearest


def replica_figure(network):
    """Resistance from the replica's source to its own pin."""
    nodes, resistors, devices = network
    if len(nodes.get(REPLICA_SOURCE, [])) != 1:
        raise CheckError(f"{REPLICA_SOURCE} has {len(nodes.get(REPLICA_SOURCE, []))} drive points, not one")
    found = terminals(devices, resistors, REPLICA_SOURCE, {"REP"})
    if not found:
        raise CheckError(f"no replica source on {REPLICA_SOURCE}")
    values = resistance_to(resistors, REPLICA_SOURCE, REPLICA_SOURCE, [node for _, node in found])
    return max(values)


def line_resistor(path, name):
    """Value in ohms of a resistor element in a netlist."""
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if fields and fields[0].upper() == name.upper():
                match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?\d+)?)(m?)", fields[3])
                if not match:
                    raise CheckError(f"{path}: unreadable value of {name}: {fields[3]}")
                return float(match.group(1)) * (1e-3 if match.group(2) else 1.0)
    raise CheckError(f"{path} has no resistor {name}")


def netlist_plates(path, cell="kvga_att_core"):
    """Capacitors on the ground net of a cell in a SPICE netlist, after checking its ports."""
    ports, plates, inside = None, 0, False
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".subckt" and fields[1] == cell:
                ports, inside = fields[2:], True
            elif fields[0].lower() == ".ends":
                inside = False
            elif inside and CAPACITOR in fields and GROUND in fields[1:fields.index(CAPACITOR)]:
                plates += 1
    if ports is None:
        raise CheckError(f"{path} has no subcircuit {cell}")
    for port in (GROUND, REPLICA_SOURCE):
        if port not in ports:
            raise CheckError(f"{cell} in {path} has no port {port}")
    return plates


def extract(gds, folder, erase, tolerance):
    """Run Magic's resistance extraction with the listed labels taken off."""
    # Run each extraction in its own folder, because ext2sim writes into the working folder
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    environment = dict(os.environ, CORE_GDS=os.path.abspath(gds), RC_DIR=folder, RC_TOLERANCE=str(tolerance),
                       ERASE_LABELS=";".join(" ".join(f"{value:.3f}" for value in box) for box in erase))
    command = ["magic", "-dnull", "-noconsole", "-rcfile",
               os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"),
               os.path.abspath("layout/resistance.tcl")]
    with open(os.path.join(folder, "magic.log"), "w") as log:
        result = subprocess.run(command, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, timeout=600, cwd=folder)
    if result.returncode != 0:
        raise CheckError(f"magic failed in {folder} ({result.returncode})")
    base = os.path.join(folder, "kvga_att_core_flat")
    if not os.path.exists(base + ".res.ext"):
        raise CheckError(f"magic wrote no {base}.res.ext")
    return base


def run(gds, folder, netlist, line_name, circuit, tolerance=10, jobs=2):
    """Extract once a ground pin, and return the figures."""
    if not os.path.exists(gds):
        raise CheckError(f"no layout {gds}")
    print(f"ground_resistance: reading the ground pins of {gds}")
    base = extract(gds, os.path.join(folder, "all"), [], tolerance)
    pins = read_ports(base + ".ext", GROUND)
    grown = [[box[0] - 0.01, box[1] - 0.01, box[2] + 0.01, box[3] + 0.01] for box in pins]
    print(f"ground_resistance: {len(pins)} ground pins, one extraction each")

    def one(number):
        others = [box for index, box in enumerate(grown) if index != number]
        return read_network(extract(gds, os.path.join(folder, f"pin{number}"), others, tolerance) + ".res.ext")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(one, range(len(pins))))
    nearest = ground_figures(runs)
    plates = sum(1 for name in nearest if name.startswith(CAPACITOR))
    simulated = netlist_plates(circuit)
    if plates != simulated:
        raise CheckError(f"{plates} capacitors on {GROUND} in the layout, {simulated} in {circuit}")
    print(f"ground_resistance: {plates} capacitors on {GROUND}, as in {circuit}")
    for (name, value) in sorted(nearest.items(), key=lambda item: -item[1])[:5]:
        print(f"ground_resistance: {value:.4f} ohm from {name}")
    core = replica_figure(read_network(base + ".res.ext"))
    line = line_resistor(netlist, line_name)
    print(f"ground_resistance: replica source to REPS {core:.4f} ohm in the core, {line:.4f} ohm of line above it")
    return worst(list(nearest.items()))[1], core + line


def main(arguments):
    gds = "build/layout/kvga_att_core.gds"
    folder = os.environ.get("SIGNOFF_DIR", "build/resistance")
    circuit = os.environ.get("SIGNOFF_NETLIST", "build/layout/kvga_att_core.spice")
    vss_ohm, replica_line_ohm = run(gds, folder, "spice/kvga_att.sp", "RREPS", circuit)
    print(f"vss_ohm = {vss_ohm:.4f}")
    print(f"replica_line_ohm = {replica_line_ohm:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CheckError, OSError, subprocess.SubprocessError, KeyError) as error:
        print(f"ground_resistance: {error}", file=sys.stderr)
        sys.exit(1)
