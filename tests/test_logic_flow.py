"""Report reading of the logic flow script."""
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic_flow"
STAGE = Path("sky130hd/iqmod_logic/base")
FIGURES = ("setup_slack_ns", "hold_slack_ns", "route_violations")


def make_run(tmp_path, case):
    """Copy a case into tmp_path and return the folder of each report kind."""
    shutil.copytree(CASES / case, tmp_path / case)
    flow = tmp_path / case / "flow"
    folders = {kind: flow / kind / STAGE for kind in ("logs", "reports", "results")}

    # Write the layout stand-ins here because *.gds is ignored by git and no layout is committed
    folders["results"].mkdir(parents=True)
    for name in ("6_final.odb", "6_final.gds"):
        (folders["results"] / name).write_bytes(b"\0")
    return tmp_path / case, folders


def read_reports(run):
    print(f"reading reports of {run.name}")
    environment = dict(os.environ, SIGNOFF_DIR=str(run))
    return subprocess.run(["bash", "scripts/logic_flow.sh", "--reports-only"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=30)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = value
    return values


def assert_refused(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert "logic_flow:" in result.stderr
    assert not any(name in result.stdout for name in FIGURES)


def edit_json(path, **changes):
    metrics = json.loads(path.read_text())
    metrics.update(changes)
    path.write_text(json.dumps(metrics))


# Finished runs

def test_clean_run_prints_its_slacks_and_count(tmp_path):
    run, _ = make_run(tmp_path, "clean")
    result = read_reports(run)
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"setup_slack_ns": "1.2345", "hold_slack_ns": "0.4321",
                               "route_violations": "0"}


def test_failing_run_still_prints_its_figures(tmp_path):
    run, _ = make_run(tmp_path, "setup_violation")
    result = read_reports(run)
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"setup_slack_ns": "-0.085", "hold_slack_ns": "0.1234",
                               "route_violations": "3"}


def test_slack_just_under_zero_stays_negative(tmp_path):
    run, folders = make_run(tmp_path, "clean")
    edit_json(folders["logs"] / "6_report.json", finish__timing__setup__ws=-4e-5)
    result = read_reports(run)
    assert result.returncode == 0, result.stderr
    assert float(figures(result)["setup_slack_ns"]) < 0


def test_repeated_timing_key_is_refused(tmp_path):
    run, folders = make_run(tmp_path, "clean")
    path = folders["logs"] / "6_report.json"
    text = path.read_text().rstrip().rstrip("}")
    path.write_text(text + ', "finish__timing__setup__ws": 2.0}')
    assert_refused(read_reports(run), "repeated key")


# Missing or empty files

@pytest.mark.parametrize("kind, name", [("results", "6_final.gds"), ("results", "6_final.odb"),
                                        ("logs", "5_2_route.log"), ("reports", "5_route_drc.rpt")])
def test_missing_file_is_refused(tmp_path, kind, name):
    run, folders = make_run(tmp_path, "clean")
    (folders[kind] / name).unlink()
    assert_refused(read_reports(run), name)


def test_empty_gds_is_refused(tmp_path):
    run, folders = make_run(tmp_path, "clean")
    (folders["results"] / "6_final.gds").write_bytes(b"")
    assert_refused(read_reports(run), "missing or empty")


# Metric keys and values

@pytest.mark.parametrize("name, key", [("6_report.json", "finish__timing__setup__ws"),
                                       ("6_report.json", "finish__timing__hold__ws"),
                                       ("5_2_route.json", "detailedroute__route__drc_errors")])
def test_missing_metric_key_is_refused(tmp_path, name, key):
    run, folders = make_run(tmp_path, "clean")
    path = folders["logs"] / name
    metrics = json.loads(path.read_text())
    del metrics[key]
    path.write_text(json.dumps(metrics))
    assert_refused(read_reports(run), key)


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json"])
def test_garbled_json_is_refused(tmp_path, name):
    run, folders = make_run(tmp_path, "clean")
    path = folders["logs"] / name
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    assert_refused(read_reports(run), "cannot read")


def test_slack_given_as_text_is_refused(tmp_path):
    run, folders = make_run(tmp_path, "clean")
    edit_json(folders["logs"] / "6_report.json", finish__timing__hold__ws="0.4321")
    assert_refused(read_reports(run), "not a number")


@pytest.mark.parametrize("setup, hold", [(1e30, 0.4321), (1.2345, 1e30)])
def test_untimed_slack_is_refused(tmp_path, setup, hold):
    run, folders = make_run(tmp_path, "clean")
    edit_json(folders["logs"] / "6_report.json", finish__timing__setup__ws=setup,
              finish__timing__hold__ws=hold)
    assert_refused(read_reports(run), "no path was timed")


# Violation counts

def drop_last_violation(path):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-3]))


def set_last_log_count(path, count):
    lines = path.read_text().splitlines(keepends=True)
    lines[-1] = f"[INFO DRT-0199]   Number of violations = {count}.\n"
    path.write_text("".join(lines))


def test_route_log_count_disagreeing_is_refused(tmp_path):
    run, folders = make_run(tmp_path, "setup_violation")
    set_last_log_count(folders["logs"] / "5_2_route.log", 4)
    assert_refused(read_reports(run), "violation counts disagree")


def test_route_metric_disagreeing_is_refused(tmp_path):
    run, folders = make_run(tmp_path, "setup_violation")
    edit_json(folders["logs"] / "5_2_route.json", detailedroute__route__drc_errors=0)
    assert_refused(read_reports(run), "violation counts disagree")


def test_drc_report_disagreeing_is_refused(tmp_path):
    run, folders = make_run(tmp_path, "setup_violation")
    drop_last_violation(folders["reports"] / "5_route_drc.rpt")
    assert_refused(read_reports(run), "violation counts disagree")


def test_route_log_without_count_is_refused(tmp_path):
    run, folders = make_run(tmp_path, "clean")
    (folders["logs"] / "5_2_route.log").write_text("[INFO DRT-0194] Start detail routing.\n")
    assert_refused(read_reports(run), "no violation count")


# Liberty corners

@pytest.mark.parametrize("corner, replacement", [
    ("fast", ""),
    ("fast", "read_liberty -corner fast /pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/"
             "sky130_fd_sc_hd__tt_025C_1v80.lib\n"),
    ("slow", ""),
])
def test_report_without_liberty_corner_is_refused(tmp_path, corner, replacement):
    run, folders = make_run(tmp_path, "clean")
    path = folders["logs"] / "6_report.log"
    lines = path.read_text().splitlines(keepends=True)
    lines = [replacement if line.startswith(f"read_liberty -corner {corner} ") else line
             for line in lines]
    path.write_text("".join(lines))
    assert_refused(read_reports(run), f"did not load the {corner} corner")
