"""Known answers for scripts/flow_figures.py on report excerpts of a flow run."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import flow_figures  # noqa: E402

CASE = ROOT / "tests/cases/flow_run"
LOGS = Path("logs/ihp-sg13g2/correlator/base")


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def run(work, status, capsys):
    code = flow_figures.main([str(work), "--drc-status", str(status)])
    return code, figures(capsys.readouterr().out) if code == 0 else {}


@pytest.fixture
def work(tmp_path):
    copy = tmp_path / "flow"
    shutil.copytree(CASE, copy)
    return copy


def slack_report(setup, hold):
    return ("Startpoint: dout_sync[0]$_DFF_PN0_\nPath Type: max\n    1.0000   slack (MET)\n\n"
            f"worst slack max {setup}\nworst slack min {hold}\n")


def test_recorded_run(work, capsys):
    code, values = run(work, 1, capsys)
    assert code == 0
    assert values["route_violations"] == 0
    assert values["setup_slack_slow_ns"] == pytest.approx(1.6466)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.1167)
    assert values["setup_slack_ns"] == pytest.approx(1.6466)
    assert values["hold_slack_ns"] == pytest.approx(0.1167)
    assert values["logic_power_uw"] == pytest.approx(32.294, abs=1e-3)
    assert values["cells"] == 275
    assert values["drc_errors"] == 3


def test_drc_markers_and_rules():
    count, rules = flow_figures.count_drc_errors(CASE / "drc/6_final_correlator_full.lyrdb")
    assert (count, rules) == (3, ["M1.a", "M2.b"])


@pytest.mark.parametrize("slow, fast", [
    ((-0.25, 0.40), (1.20, -0.03)),
    ((1.20, -0.03), (-0.25, 0.40)),
])
def test_worst_of_two_corners_either_way(tmp_path, slow, fast):
    paths = {"slow": tmp_path / "slow.rpt", "fast": tmp_path / "fast.rpt"}
    paths["slow"].write_text(slack_report(*slow))
    paths["fast"].write_text(slack_report(*fast))
    setup, hold, pairs = flow_figures.worst_slacks(paths)
    assert (setup, hold) == (-0.25, -0.03)
    assert pairs["slow"] == slow


def test_route_violations_are_counted(work, capsys):
    route = work / LOGS / "5_2_route.json"
    key = '"detailedroute__route__drc_errors"'
    route.write_text(route.read_text().replace(f"{key}: 0", f"{key}: 4"))
    code, values = run(work, 1, capsys)
    assert code == 0
    assert values["route_violations"] == 4


@pytest.mark.parametrize("line", [
    "worst slack max 1.6466 ns",
    "worst slack max INF",
    "worst slack max 1,6466",
    "worst slack maximum 1.6466",
])
def test_garbled_slack_fails(work, capsys, line):
    report = work / "timing/slow.rpt"
    report.write_text(report.read_text().replace("worst slack max 1.6466", line))
    assert run(work, 1, capsys)[0] == 2


def test_unconstrained_endpoint_fails(work, capsys):
    report = work / "timing/fast.rpt"
    report.write_text("Warning: There are 2 unconstrained endpoints.\n  WAKE\n  BIT\n" + report.read_text())
    assert run(work, 1, capsys)[0] == 2


def test_garbled_power_fails(work, capsys):
    report = work / "timing/typical.rpt"
    report.write_text(report.read_text().replace("3.229393e-05 100.0%", "3.2293.93e-05 100.0%"))
    assert run(work, 1, capsys)[0] == 2


@pytest.mark.parametrize("missing", [
    LOGS / "5_2_route.json",
    LOGS / "6_report.json",
    Path("timing/slow.rpt"),
    Path("timing/fast.rpt"),
    Path("timing/typical.rpt"),
    Path("drc/6_final_correlator_full.lyrdb"),
])
def test_missing_report_fails(work, capsys, missing):
    (work / missing).unlink()
    assert run(work, 1, capsys)[0] == 2


@pytest.mark.parametrize("file, old, new", [
    (LOGS / "5_2_route.json", '"detailedroute__route__drc_errors": 0,', ""),
    (LOGS / "5_2_route.json", '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": null'),
    (Path("timing/slow.rpt"), "worst slack min 0.3494\n", ""),
    (Path("drc/6_final_correlator_full.lyrdb"), "items>", "markers>"),
])
def test_missing_section_fails(work, capsys, file, old, new):
    path = work / file
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    assert run(work, 1, capsys)[0] == 2


@pytest.mark.parametrize("status", [0, 2, 139])
def test_drc_status_must_agree_with_its_report(work, capsys, status):
    assert run(work, status, capsys)[0] == 2
