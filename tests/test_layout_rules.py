"""Known answers for scripts/layout_rules.py on the cases of tests/cases/layout_rules_cases.py."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "scripts"), str(ROOT / "tests/cases")]
import layout_rules  # noqa: E402
import layout_rules_cases  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_rules")
    layout_rules_cases.main(folder)
    return folder


def figures(cases, name):
    return layout_rules.check(*layout_rules.load(cases / f"{name}.gds"))


def test_clean(cases):
    result = figures(cases, "clean")
    assert result["lu_b_uncovered"] == 0
    assert result["lu_b_reach_um"] == pytest.approx(12.04, abs=0.1)
    assert result["area_um2"] == pytest.approx(44.8 * 12.1, abs=0.1)
    for name in ("m1_wide_space", "mn_wide_space", "wide10_space", "tm2_wide_space"):
        assert result[name] == 0, name


@pytest.mark.parametrize("name", ["lu_b_far_left", "lu_b_far_right"])
def test_lu_b_worst_in_either_order(cases, name):
    result = figures(cases, name)
    assert result["lu_b_uncovered"] == 1
    assert result["lu_b_reach_um"] == pytest.approx(26.02, abs=0.1)


def test_lu_b_needs_a_contacted_tie(cases):
    assert figures(cases, "lu_b_no_contact")["lu_b_uncovered"] == 1


def test_lu_b_ignores_n_plus_in_a_well(cases):
    result = figures(cases, "lu_b_in_nwell")
    assert result["lu_b_uncovered"] == 0
    assert result["lu_b_reach_um"] == 0


def test_lu_b_counts_an_npn(cases):
    result = figures(cases, "lu_b_npn")
    assert result["lu_b_uncovered"] == 1
    assert result["lu_b_reach_um"] == pytest.approx((34**2 + 4**2) ** 0.5, abs=0.1)


@pytest.mark.parametrize("name, figure, count", [
    ("m1_wide", "m1_wide_space", 1),
    ("m1_narrow", "m1_wide_space", 0),
    ("m1_short_run", "m1_wide_space", 0),
    ("mn_wide", "mn_wide_space", 1),
    ("mn_wide_clear", "mn_wide_space", 0),
    ("wide10", "wide10_space", 1),
    ("wide10_clear", "wide10_space", 0),
    ("tm2_wide", "tm2_wide_space", 1),
    ("tm2_short_run", "tm2_wide_space", 0),
])
def test_wide_spacing(cases, name, figure, count):
    assert figures(cases, name)[figure] == count


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts/layout_rules.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_prints_figures(cases):
    result = run(cases / "m1_wide.gds")
    assert result.returncode == 0
    assert "m1_wide_space = 1" in result.stdout.splitlines()


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode != 0
    assert not result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
    result = run(path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_layout_without_metal_fails(cases):
    assert run(cases / "no_metal.gds").returncode != 0


def netlist(tmp_path, capacitors, name="case"):
    path = tmp_path / "cells.spice"
    lines = [f".subckt {name} a b"] + [f"x{k} a b cap_cmim w=10u l=10u" for k in range(capacitors)] + [".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_netlist_of_this_layout(cases, tmp_path):
    layout, cell = layout_rules.load(cases / "clean.gds")
    layout_rules.match_netlist(layout, cell, netlist(tmp_path, 0))


@pytest.mark.parametrize("capacitors, name", [(1, "case"), (0, "other")])
def test_netlist_of_another_layout_fails(cases, tmp_path, capacitors, name):
    result = run(cases / "clean.gds", "--netlist", netlist(tmp_path, capacitors, name))
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_netlist_fails(cases, tmp_path):
    assert run(cases / "clean.gds", "--netlist", tmp_path / "none.spice").returncode != 0
