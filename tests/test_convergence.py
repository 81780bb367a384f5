"""Known answers for scripts/convergence.py on written ngspice logs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import convergence  # noqa: E402


def log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


def steps(step, fine):
    return (f"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            f"det_step_mv = {step:e}\npoints = 8.4e+04\n"
            f"tran2.det_step_fine_mv = {fine:e}\npoints_fine = 5.3e+05\n")


def test_recorded_tt_run_misses_by_a_tenth(capsys):
    # lines of the tt run of make convergence: 10.62 mV against 10.30 mV
    assert convergence.main([str(ROOT / "tests/cases/convergence_run.log")]) == 1
    assert "det_step_diff_pct = 3.14" in capsys.readouterr().out


def test_equal_steps_pass(tmp_path, capsys):
    assert convergence.main([log(tmp_path, steps(10.3, 10.3))]) == 0
    assert "det_step_diff_pct = 0.00" in capsys.readouterr().out


def test_difference_is_against_the_fine_run_with_its_sign():
    assert convergence.difference_pct(10.6, 10.0) == pytest.approx(6.0)
    assert convergence.difference_pct(9.4, 10.0) == pytest.approx(-6.0)
    assert convergence.difference_pct(5.0, 10.0) == pytest.approx(-50.0)


def test_steps_are_read_by_name_in_either_order(tmp_path):
    assert convergence.read_steps(log(tmp_path, steps(10.62, 10.3))) == (10.62, 10.3)
    reversed_text = "det_step_fine_mv = 10.3\ndet_step_mv = 10.62\n"
    assert convergence.read_steps(log(tmp_path, reversed_text)) == (10.62, 10.3)


@pytest.mark.parametrize("step, fine, verdict", [
    (10.25, 10.0, 0), (9.75, 10.0, 0),
    (10.35, 10.0, 1), (9.65, 10.0, 1),
    (20.0, 10.0, 1), (5.0, 10.0, 1), (10.0, 20.0, 1),
])
def test_three_percent_either_way(tmp_path, step, fine, verdict):
    assert convergence.main([log(tmp_path, steps(step, fine))]) == verdict


@pytest.mark.parametrize("text", [
    "det_step_mv = 10.6\n",
    "det_step_fine_mv = 10.3\n",
    "det_step_mv = 10.6\ndet_step_fine_mv = nan\n",
    "det_step_mv = 10.6\ndet_step_fine_mv = 1O.3\n",
    "det_step_mv = 10.6\ndet_step_mv = 10.6\ndet_step_fine_mv = 10.3\n",
    "det_step_mv = 10.6\ndet_step_fine_mv = 0\n",
    "det_step_mv = 10.6\ndet_step_fine_mv = -10.3\n",
    "",
])
def test_missing_or_garbled_input_fails(tmp_path, text):
    assert convergence.main([log(tmp_path, text)]) == 2


def test_missing_log_fails(tmp_path):
    assert convergence.main([str(tmp_path / "absent.log")]) == 2


def corner_log(tmp_path, corner, text):
    folder = tmp_path / corner
    folder.mkdir()
    path = folder / "run.log"
    path.write_text(text)
    return str(path)


def test_every_corner_is_judged(tmp_path, capsys):
    good = corner_log(tmp_path, "tt", steps(10.1, 10.0))
    bad = corner_log(tmp_path, "ss_cold", steps(8.0, 10.0))
    for order in ([good, bad], [bad, good]):
        assert convergence.main(order) == 1
    out = capsys.readouterr().out
    assert "tt.det_step_diff_pct = 1.00" in out
    assert "ss_cold.det_step_diff_pct = -20.00" in out


def test_three_corners_within_the_limit_pass(tmp_path, capsys):
    logs = [corner_log(tmp_path, corner, steps(step, 10.0))
            for corner, step in (("tt", 10.2), ("ss_cold", 9.8), ("ff_hot", 10.29))]
    assert convergence.main(logs) == 0
    assert "ff_hot.det_step_diff_pct = 2.90" in capsys.readouterr().out


def test_one_garbled_corner_fails_the_run(tmp_path):
    logs = [corner_log(tmp_path, "tt", steps(10.0, 10.0)), corner_log(tmp_path, "ff_hot", "det_step_mv = 1\n")]
    assert convergence.main(logs) == 2
