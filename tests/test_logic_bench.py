# Logic bench figures and failures

import os
import subprocess
import sys

import pytest

from benchdata import BenchDataError
from conftest import printed_figures
from logic_bench import read_figure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SILENT_MODEL = """`timescale 1ns / 1ps
module kvga_model #(parameter string PARAMETER_FILE = "kvga_model.txt") (
  input logic en, input logic [4:0] att, input real frequency_hz, input real in_re, in_im,
  output real out_re, out_im);
  initial begin out_re = 0.0; out_im = 0.0; end
endmodule
"""


def run_bench(folder, model):
    """Run the logic bench with the model source given, and return (exit code, figures, output)."""
    environment = dict(os.environ, KVGA_MODEL=str(model))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "logic_bench.py"), str(folder)],
                          capture_output=True, text=True, cwd=ROOT, env=environment)
    return done.returncode, printed_figures(done.stdout), done.stdout + done.stderr


def test_known_count():
    output = "logic: case reset\nFAIL at 1.0 ns in reset: a\nFAIL at 2.0 ns in reset: b\nfailures = 2\n"
    assert read_figure(output, "failures", "FAIL at") == 2


def test_zero():
    assert read_figure("reset: 87 samples\nreset_unknowns = 0\n", "reset_unknowns", "UNKNOWN at") == 0


@pytest.mark.parametrize("output", [
    "logic: case reset\n",
    "failures = 0\nfailures = 0\n",
    "failures = 2x\n",
    "failures = -1\n",
    "failures = 1\n",
    "FAIL at 1.0 ns in reset: a\nfailures = 0\n",
])
def test_missing_garbled_or_inconsistent_figure_fails(output):
    with pytest.raises(BenchDataError):
        read_figure(output, "failures", "FAIL at")


def test_missing_model_fails(tmp_path):
    code, figures, output = run_bench(tmp_path, tmp_path / "kvga_model.sv")
    assert code != 0 and not figures
    assert "missing" in output


def test_model_that_does_not_compile_fails(tmp_path):
    (tmp_path / "kvga_model.sv").write_text("module kvga_model (\n")
    code, figures, _ = run_bench(tmp_path, tmp_path / "kvga_model.sv")
    assert code != 0 and not figures


def test_silent_model_is_a_failure(tmp_path):
    (tmp_path / "kvga_model.sv").write_text(SILENT_MODEL)
    code, figures, output = run_bench(tmp_path, tmp_path / "kvga_model.sv")
    assert code == 0, output
    assert figures == {"failures": 1, "reset_unknowns": 0}
    assert "never left zero" in output


def test_model_that_stops_fails(tmp_path):
    (tmp_path / "kvga_model.sv").write_text(SILENT_MODEL.replace("initial begin", 'initial begin $fatal(1, "no file");'))
    code, figures, _ = run_bench(tmp_path, tmp_path / "kvga_model.sv")
    assert code != 0 and not figures
