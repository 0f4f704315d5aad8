# Flow figures known answers and failures

import json

import pytest

ROUTE = ("logs", "ihp-sg13g2", "kvga_seq", "base", "5_2_route.json")


def write_flow(folder, slacks, violations=0, totals="cells 125\narea_um2 1885.16\n", metrics=None):
    route = folder.joinpath(*ROUTE)
    route.parent.mkdir(parents=True)
    if metrics is None:
        metrics = {"detailedroute__route__drc_errors__iter:0": 15, "detailedroute__route__drc_errors": violations}
    route.write_text(json.dumps(metrics))
    lines = [f"corner {corner} {name} {value}" for (corner, name), value in slacks.items()]
    (folder / "timing.rpt").write_text("\n".join(lines) + "\n" + totals)


def slacks(slow_setup, slow_hold, fast_setup, fast_hold):
    return {("slow", "setup_slack_ns"): slow_setup, ("slow", "hold_slack_ns"): slow_hold,
            ("fast", "setup_slack_ns"): fast_setup, ("fast", "hold_slack_ns"): fast_hold}


def test_known_report(tmp_path, script):
    write_flow(tmp_path, slacks(2.3504, 0.2966, 3.3592, 0.1248))
    code, figures, output = script("flow_figures.py", tmp_path)
    assert code == 0, output
    assert figures == {"route_violations": 0, "setup_slack_ns": 2.3504, "hold_slack_ns": 0.1248}
    assert "125 cells" in output


@pytest.mark.parametrize("slow_worse", [True, False])
def test_worst_corner_in_either_order(tmp_path, script, slow_worse):
    worse, better = (-0.4, 0.03), (1.2, 0.5)
    first, second = (worse, better) if slow_worse else (better, worse)
    write_flow(tmp_path, slacks(first[0], first[1], second[0], second[1]), violations=7)
    code, figures, output = script("flow_figures.py", tmp_path)
    assert code == 0, output
    assert figures == {"route_violations": 7, "setup_slack_ns": -0.4, "hold_slack_ns": 0.03}


def test_setup_and_hold_are_not_swapped(tmp_path, script):
    write_flow(tmp_path, slacks(1.0, 2.0, 3.0, 4.0))
    code, figures, _ = script("flow_figures.py", tmp_path)
    assert code == 0
    assert figures["setup_slack_ns"] == 1.0 and figures["hold_slack_ns"] == 2.0


def test_missing_timing_report_fails(tmp_path, script):
    write_flow(tmp_path, slacks(1.0, 0.1, 2.0, 0.2))
    (tmp_path / "timing.rpt").unlink()
    code, figures, output = script("flow_figures.py", tmp_path)
    assert code != 0 and not figures
    assert "missing" in output


def test_missing_route_metrics_fail(tmp_path, script):
    write_flow(tmp_path, slacks(1.0, 0.1, 2.0, 0.2))
    tmp_path.joinpath(*ROUTE).unlink()
    code, figures, _ = script("flow_figures.py", tmp_path)
    assert code != 0 and not figures


@pytest.mark.parametrize("metrics", [{"detailedroute__route__drc_errors__iter:0": 0}, {"detailedroute__route__drc_errors": "0"},
                                     {"detailedroute__route__drc_errors": -1}])
def test_route_metrics_without_a_count_fail(tmp_path, script, metrics):
    write_flow(tmp_path, slacks(1.0, 0.1, 2.0, 0.2), metrics=metrics)
    code, figures, _ = script("flow_figures.py", tmp_path)
    assert code != 0 and not figures


def test_garbled_route_metrics_fail(tmp_path, script):
    write_flow(tmp_path, slacks(1.0, 0.1, 2.0, 0.2))
    tmp_path.joinpath(*ROUTE).write_text('{"detailedroute__route__drc_errors": 0')
    code, figures, _ = script("flow_figures.py", tmp_path)
    assert code != 0 and not figures


def test_missing_corner_fails(tmp_path, script):
    values = slacks(1.0, 0.1, 2.0, 0.2)
    del values[("fast", "hold_slack_ns")]
    write_flow(tmp_path, values)
    code, figures, output = script("flow_figures.py", tmp_path)
    assert code != 0 and not figures
    assert "fast" in output


@pytest.mark.parametrize("line", ["corner slow setup_slack_ns 2.3x", "corner typical setup_slack_ns 1.0",
                                  "worst slack 1.0", "corner slow hold_slack_ns 0.5"])
def test_garbled_or_repeated_line_fails(tmp_path, script, line):
    write_flow(tmp_path, slacks(1.0, 0.1, 2.0, 0.2), totals=f"cells 125\narea_um2 1885.16\n{line}\n")
    code, figures, _ = script("flow_figures.py", tmp_path)
    assert code != 0 and not figures


def test_untimed_design_fails(tmp_path, script):
    write_flow(tmp_path, slacks(1e30, 0.1, 1e30, 0.2))
    code, figures, output = script("flow_figures.py", tmp_path)
    assert code != 0 and not figures
    assert "no path" in output


def test_missing_cell_count_fails(tmp_path, script):
    write_flow(tmp_path, slacks(1.0, 0.1, 2.0, 0.2), totals="area_um2 1885.16\n")
    code, figures, _ = script("flow_figures.py", tmp_path)
    assert code != 0 and not figures
