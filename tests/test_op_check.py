"""benches/op_check.py: a run whose operating point came from ngspice's transient fallback fails."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "op_check.py"

SOLVED = """Note: No compatibility mode selected!
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
thr_offset_mv = 5.6962758643e+01
Note: Simulation executed from .control section
"""

FALLBACK = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
thr_offset_mv = 1.9050000000e+02
Note: Simulation executed from .control section
"""


def run(tmp_path, text, name="run.log"):
    log = tmp_path / name
    if text is not None:
        log.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(log)], capture_output=True, text=True)


def test_solved_op_passes(tmp_path):
    result = run(tmp_path, SOLVED)
    assert result.returncode == 0
    assert result.stdout.strip() == "op_solved = 1"


def test_fallback_fails(tmp_path):
    result = run(tmp_path, FALLBACK)
    assert result.returncode == 1
    assert "transient fallback" in result.stderr
    assert "op_solved" not in result.stdout


def test_cut_log_fails(tmp_path):
    result = run(tmp_path, SOLVED.replace("Note: Simulation executed from .control section\n", ""))
    assert result.returncode == 1
    assert "does not end" in result.stderr


def test_missing_log_fails(tmp_path):
    result = run(tmp_path, None)
    assert result.returncode == 1
    assert "op_check:" in result.stderr
