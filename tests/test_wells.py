"""The pair-well junctions in integrator1 match the wells that the layout script draws."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem"))
from schematic import well_capacitance  # noqa: E402

WELLS = ROOT / "build" / "layout" / "int1_wells.txt"


def drawn_wells():
    if not WELLS.exists():
        pytest.fail(f"{WELLS} is missing: run make layout first")
    wells = {}
    for line in WELLS.read_text().splitlines():
        tail, width, height = line.split()
        wells[tail] = (float(width), float(height))
    return wells


def junctions():
    text = (ROOT / "spice" / "integrator1.sp").read_text()
    return {net: float(farad) * 1e-15
            for net, farad in re.findall(r"^xj\w+ (\w+) AVSS cparasitic C=([\d.]+)f", text, re.M)}


def test_every_pair_well_has_its_junction():
    assert set(junctions()) == set(drawn_wells()) == {"tail_signal", "tail_loop"}


def test_junction_is_the_drawn_well_at_two_volts():
    wells = drawn_wells()
    for net, farad in junctions().items():
        width, height = wells[net]
        assert farad == pytest.approx(well_capacitance(width, height, 2.0), rel=0.005), net
