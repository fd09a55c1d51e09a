"""layout/merge_fingers.py joins parallel fingers and keeps everything else."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "extracted" / "fingers.spice"


def merge(tmp_path, source=CASE):
    out = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source), str(out)],
                            capture_output=True, text=True)
    return result, out


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if line.startswith("X"):
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def test_three_fingers_become_one_device(tmp_path):
    result, out = merge(tmp_path)
    assert result.returncode == 0, result.stderr
    merged = devices(out)
    assert set(merged) == {"X0", "X3"}
    nets, params = merged["X0"]
    assert nets == ["S", "G", "D", "B", "sg13_hv_pmos"]
    assert params["w"] == "30u" and params["ng"] == "3"


def test_junctions_are_summed_on_their_own_net(tmp_path):
    _, out = merge(tmp_path)
    _, params = devices(out)["X0"]
    # X0's drain side is net S: 3.4p from X0, 1.9p from X1's source, 1.9p from X2
    assert float(params["ad"]) == pytest.approx(7.2e-12)
    assert float(params["as"]) == pytest.approx(7.2e-12)
    assert float(params["pd"]) == pytest.approx(41.44e-6)


def test_other_lines_are_copied(tmp_path):
    _, out = merge(tmp_path)
    text = out.read_text()
    assert "Cw0 OUT B 1.5e-15" in text and ".ends" in text


def test_unknown_parameter_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("pre_layout=0", "nrd=1", 1))
    result, _ = merge(tmp_path, bad)
    assert result.returncode != 0
