# Logic bench and reset test of the wake sequencer

import os
import re
import subprocess

from benchdata import BenchDataError, main, progress, report, run_folder

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "kvga_seq.sv")
MODEL = os.path.join(ROOT, "model", "kvga_model.sv")
MODEL_PARAMETERS = os.path.join(ROOT, "tests", "cases", "kvga_model_nominal.txt")
BENCH = os.path.join(ROOT, "tb", "kvga_seq_tb.sv")
RESET_TEST = os.path.join(ROOT, "tb", "kvga_seq_reset_tb.sv")


def read_figure(output, name, marker):
    """The one integer printed as 'name = N', checked against the marker lines that it counts."""
    values = []
    for line in output.splitlines():
        words = line.split()
        if words[:2] == [name, "="]:
            if len(words) != 3 or not re.fullmatch(r"\d+", words[2]):
                raise BenchDataError(f"can't read '{line.strip()}'")
            values.append(int(words[2]))
    if len(values) != 1:
        raise BenchDataError(f"{name} is printed {len(values)} times, not once")
    listed = sum(1 for line in output.splitlines() if line.startswith(marker))
    if listed != values[0]:
        raise BenchDataError(f"{name} = {values[0]}, but {listed} lines start with '{marker}'")
    return values[0]


def simulate(folder, top, sources, defines=()):
    """Compile and run one Icarus top level in folder, and return what it printed."""
    for source in sources:
        if not os.path.isfile(source):
            raise BenchDataError(f"{source} is missing")
    program = os.path.join(folder, f"{top}.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", program]
    command += [f"-D{define}" for define in defines] + list(sources)
    progress("logic", " ".join(command))
    compiled = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if compiled.returncode != 0:
        raise BenchDataError(f"iverilog failed on {top}:\n{compiled.stdout}{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", program], capture_output=True, text=True, cwd=folder)
    output = run.stdout + run.stderr
    with open(os.path.join(folder, f"{top}.log"), "w") as log:
        log.write(output)
    if run.returncode != 0:
        raise BenchDataError(f"vvp failed on {top} (exit {run.returncode}):\n{output}")
    return output


def echo(output):
    """Pass the simulation's lines on, less its figures and Icarus's own $finish note."""
    for line in output.splitlines():
        if re.match(r"^\w+ = ", line) or "$finish called" in line:
            continue
        print(line, flush=True)


def run(arguments):
    folder = os.path.abspath(run_folder(arguments))
    model = os.path.abspath(os.environ.get("KVGA_MODEL", MODEL))

    # Self-checking bench around the model
    output = simulate(folder, "kvga_seq_tb", [RTL, BENCH, model], [f'MODEL_PARAMETERS="{MODEL_PARAMETERS}"'])
    echo(output)
    failures = read_figure(output, "failures", "FAIL at")

    # Reset test with unknown inputs
    output = simulate(folder, "kvga_seq_reset_tb", [RTL, RESET_TEST])
    echo(output)
    unknowns = read_figure(output, "reset_unknowns", "UNKNOWN at")

    report({"failures": failures, "reset_unknowns": unknowns})


if __name__ == "__main__":
    main("logic", run)
