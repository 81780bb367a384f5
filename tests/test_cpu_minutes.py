"""scripts/cpu_minutes.awk: the CPU-minute sum that .ci/run and make crossings print."""

import subprocess
from pathlib import Path

AWK = Path(__file__).resolve().parent.parent / "scripts" / "cpu_minutes.awk"


def run(text, *args):
    return subprocess.run(["awk", *args, "-f", str(AWK)], input=text, capture_output=True, text=True)


def test_sums_shell_and_children():
    result = run("0m1.500s 0m0.500s\n61m30.000s 1m0.000s\n", "-v", "name=ci_cpu")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["ci_cpu = 62.5"]


def test_budget_line_only_when_over():
    under = run("0m0.000s 0m0.000s\n100m0.000s 0m0.000s\n", "-v", "budget=160")
    over = run("0m0.000s 0m0.000s\n150m0.000s 11m0.000s\n", "-v", "budget=160")
    assert under.stdout.splitlines() == ["cpu_minutes = 100.0"]
    assert over.stdout.splitlines() == ["cpu_minutes = 161.0",
                                        "ci: the run took more than its budget of 160 CPU minutes"]


def test_garbled_line_fails():
    result = run("0m1.000s 0m0.000s\nuser 12.0\n")
    assert result.returncode != 0
    assert "unparsed line" in result.stderr
    assert "cpu_minutes" not in result.stdout


def test_missing_line_fails():
    assert run("0m1.000s 0m0.000s\n").returncode != 0
    assert run("").returncode != 0
