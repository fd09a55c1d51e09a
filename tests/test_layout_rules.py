import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases" / "layout_rules"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "IND": (27, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}

# case: exit code, LU.b count, wide_metal_spacing count, rules named in the violation lines
EXPECTED = {
    "lu_b_pass": (0, 0, 0, []),
    "lu_b_fail": (1, 1, 0, ["LU.b"]),
    "lu_b_tie_without_contact": (1, 1, 0, ["LU.b"]),
    "metal1_pass": (0, 0, 0, []),
    "metal1_fail": (1, 0, 2, ["M1.e", "M1.e"]),
    "metal3_pass": (0, 0, 0, []),
    "metal3_fail": (1, 0, 1, ["M3.e"]),
    "wide10_pass": (0, 0, 0, []),
    "wide10_fail": (1, 0, 1, ["M2.f"]),
    "topmetal2_pass": (0, 0, 0, []),
    "topmetal2_fail": (1, 0, 1, ["TM2.bR"]),
}


def build(case, path):
    """Write a case to a GDS. Shapes after `cell NAME X Y` go into a subcell placed at X, Y."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    cell = top
    for line in (CASES / f"{case}.txt").read_text().splitlines():
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if fields[0] == "cell":
            cell = layout.create_cell(fields[1])
            offset = db.DVector(*map(float, fields[2:4]))
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(offset)))
            continue
        layer = layout.layer(*LAYERS[fields[0]])
        cell.shapes(layer).insert(db.DBox(*map(float, fields[1:5])))
    layout.write(str(path))
    return path


def run_rules(*args):
    return subprocess.run([sys.executable, str(RULES), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def count(output, name):
    match = re.search(rf"^{re.escape(name)} violations = (\d+)$", output, re.M)
    assert match, output
    return int(match.group(1))


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_case(case, tmp_path):
    code, latchup, wide, rules = EXPECTED[case]
    result = run_rules(build(case, tmp_path / f"{case}.gds"))
    assert result.returncode == code, result.stdout + result.stderr
    assert count(result.stdout, "LU.b") == latchup
    assert count(result.stdout, "wide_metal_spacing") == wide
    named = re.findall(r"^  (\S+) ", result.stdout, re.M)
    assert sorted(named) == sorted(rules)


def test_every_case_has_an_expectation():
    assert sorted(path.stem for path in CASES.glob("*.txt")) == sorted(EXPECTED)


def test_latchup_marks_the_far_part(tmp_path):
    result = run_rules(build("lu_b_fail", tmp_path / "lu_b_fail.gds"))
    assert "LU.b Activ (18.000, 0.000)-(25.000, 2.000) um" in result.stdout


def test_wide_metal_reports_the_gap(tmp_path):
    result = run_rules(build("wide10_fail", tmp_path / "wide10_fail.gds"))
    assert "M2.f Metal2 (12.000, 0.000)-(12.400, 20.000) um, space 0.400 um" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_rules(tmp_path / "missing.gds")
    assert result.returncode == 2
    assert "violations" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run_rules(path)
    assert result.returncode == 2
    assert "violations" not in result.stdout


def test_unknown_top_cell_fails(tmp_path):
    result = run_rules(build("lu_b_pass", tmp_path / "lu_b_pass.gds"), "--top", "missing")
    assert result.returncode == 2


def test_empty_top_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("top")
    layout.write(str(tmp_path / "empty.gds"))
    result = run_rules(tmp_path / "empty.gds")
    assert result.returncode == 2
