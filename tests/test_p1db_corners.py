# P1dB corner table known answers and failures

import pytest

CORNERS = "tt,ss_hot,ss_cold,ff_cold"


def write_logs(root, texts):
    for corner, text in texts.items():
        folder = root / "spec" / "p1db" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)


def log(value, bound=False):
    lines = ["p1db:  -40.0 dBm in, -27.00 dBm out, gain 13.00 dB"]
    if bound:
        lines.append("p1db: less than 1.0 dB of compression up to -6.0 dBm in; the highest output is a lower bound")
    return "\n".join(lines + [f"op1db_dbm = {value}", ""])


def rows(output):
    table = {}
    for line in output.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and len(cells) == 2 and cells[0] != "Corner":
            table[cells[0]] = cells[1]
    return table


def test_known_table(tmp_path, script):
    write_logs(tmp_path, {"tt": log(-7.26), "ss_hot": log(-9.5), "ss_cold": log(-8.1), "ff_cold": log(-4.0, True)})
    status, _, output = script("p1db_corners.py", tmp_path, CORNERS)
    assert status == 0, output
    assert rows(output) == {"tt": "-7.26", "ss_hot": "-9.50", "ss_cold": "-8.10", "ff_cold": "at least -4.00"}


def test_missing_corner_fails(tmp_path, script):
    write_logs(tmp_path, {"tt": log(-7.26), "ss_hot": log(-9.5), "ss_cold": log(-8.1)})
    status, _, output = script("p1db_corners.py", tmp_path, CORNERS)
    assert status != 0 and "ff_cold" in output and not rows(output)


@pytest.mark.parametrize("text", ["p1db failed: an amplitude is zero\n", "op1db_dbm = nan-ish\n", "op1db_dbm = nan\n",
                                  "op1db_dbm = -7.0\nop1db_dbm = -8.0\n"])
def test_bad_log_fails(tmp_path, script, text):
    write_logs(tmp_path, {"tt": log(-7.26), "ss_hot": text, "ss_cold": log(-8.1), "ff_cold": log(-5.0)})
    status, _, output = script("p1db_corners.py", tmp_path, CORNERS)
    assert status != 0 and "ss_hot" in output and not rows(output)
