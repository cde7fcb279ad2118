"""Known-answer tests of the flow's slack and violation reader."""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow_run"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_figures.py"), str(folder), str(folder)],
                          capture_output=True, text=True)


def copy_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def set_slacks(folder, lines, setup, hold):
    (folder / "corner_slack.txt").write_text("\n".join(lines) + "\n")
    metrics = json.loads((folder / "6_report.json").read_text())
    metrics["finish__timing__setup__ws"] = setup
    metrics["finish__timing__hold__ws"] = hold
    (folder / "6_report.json").write_text(json.dumps(metrics))


# Known answer

def test_known_run():
    done = run(CASE)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["setup_slack_ns = 11.4928", "hold_slack_ns = 0.0946", "route_violations = 2"]


def test_negative_slack_keeps_its_sign(tmp_path):
    folder = copy_case(tmp_path)
    set_slacks(folder, ["setup slow -0.75", "hold slow 0.3", "setup fast 2.5", "hold fast -0.02"], -0.75, -0.02)
    assert flow_figures.figures(folder, folder, ["slow", "fast"]) == (-0.75, -0.02, 2)


# Worst of two corners, in both orders

@pytest.mark.parametrize("lines", [
    ["setup slow 1.5", "hold slow 0.8", "setup fast 3.0", "hold fast 0.2"],
    ["hold fast 0.2", "setup fast 3.0", "hold slow 0.8", "setup slow 1.5"],
])
def test_worst_slow_setup_fast_hold(tmp_path, lines):
    folder = copy_case(tmp_path)
    set_slacks(folder, lines, 1.5, 0.2)
    assert flow_figures.figures(folder, folder, ["slow", "fast"])[:2] == (1.5, 0.2)


@pytest.mark.parametrize("lines", [
    ["setup slow 3.0", "hold slow 0.2", "setup fast 1.5", "hold fast 0.8"],
    ["setup fast 1.5", "hold fast 0.8", "setup slow 3.0", "hold slow 0.2"],
])
def test_worst_fast_setup_slow_hold(tmp_path, lines):
    folder = copy_case(tmp_path)
    set_slacks(folder, lines, 1.5, 0.2)
    assert flow_figures.figures(folder, folder, ["slow", "fast"])[:2] == (1.5, 0.2)


def test_last_violation_count_counts():
    log = "[INFO DRT-0199]   Number of violations = 5.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow_figures.route_violations(log, "") == 0


# Missing or garbled reports

@pytest.mark.parametrize("name", ["corner_slack.txt", "6_report.json", "5_2_route.log", "5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, name):
    folder = copy_case(tmp_path)
    (folder / name).unlink()
    done = run(folder)
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert "=" not in done.stdout


@pytest.mark.parametrize("text, message", [
    ("setup slow 11.49\nhold slow 0.60\nsetup fast 13.06\n", "lacks hold at fast"),
    ("setup slow 11.49\nhold slow 0.60\nsetup fast 13.06\nhold fast abc\n", "not a number"),
    ("setup slow 11.49\nhold slow 0.60\nsetup fast 13.06\nhold fast 1e+30\n", "no constrained path"),
    ("setup slow 11.49\nhold slow 0.60\nsetup fast 13.06\nhold fast\n", "not 'check corner slack'"),
    ("", "lacks"),
])
def test_garbled_slack_report_fails(tmp_path, text, message):
    folder = copy_case(tmp_path)
    (folder / "corner_slack.txt").write_text(text)
    done = run(folder)
    assert done.returncode != 0
    assert message in done.stderr
    assert "=" not in done.stdout


def test_slack_unequal_to_report_fails(tmp_path):
    folder = copy_case(tmp_path)
    set_slacks(folder, ["setup slow 1.5", "hold slow 0.8", "setup fast 3.0", "hold fast 0.2"], 1.5, 0.4)
    done = run(folder)
    assert done.returncode != 0
    assert "differs from 6_report.json" in done.stderr


def test_report_without_slack_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "6_report.json").write_text('{"finish__timing__setup__ws": 11.4928}')
    done = run(folder)
    assert done.returncode != 0
    assert "no worst slack" in done.stderr


def test_log_without_count_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "5_2_route.log").write_text("[INFO DRT-0195] Start 1st optimization iteration.\n")
    done = run(folder)
    assert done.returncode != 0
    assert "no violation count" in done.stderr


def test_count_unequal_to_drc_report_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "5_route_drc.rpt").write_text("")
    done = run(folder)
    assert done.returncode != 0
    assert "lists 0" in done.stderr
