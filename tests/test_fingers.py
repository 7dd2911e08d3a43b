"""Finger merging on small extracted netlists"""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "layout" / "fingers.py"
CASE = Path(__file__).parent / "cases" / "fingers_known.spice"


def run(source, target):
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout.strip(), result.stderr.strip())
    return result


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(pair.split("=") for pair in fields[6:])
            found[fields[0]] = (fields[1:5], params)
    return found


def test_parallel_fingers_merge(tmp_path):
    print("checks: three fingers, one reversed, become one device with m=3 and the mean areas")
    target = tmp_path / "merged.spice"
    assert run(CASE, target).returncode == 0
    merged = devices(target)
    assert sorted(merged) == ["X0", "X3"]
    nets, params = merged["X0"]
    assert nets == ["N1", "G", "N2", "VDD"]
    assert params["m"] == "3"
    assert float(params["ad"]) == pytest.approx(0.1e-15)
    assert float(params["as"]) == pytest.approx(0.5e-15 / 3)
    assert float(params["pd"]) == pytest.approx(1e-6)
    assert float(params["ps"]) == pytest.approx(5e-6 / 3)
    assert params["pre_layout"] == "0"
    assert merged["X3"][1]["m"] == "1"
    assert "C0 N1 VSS 1f" in target.read_text()


def test_other_gate_or_size_stays_apart(tmp_path):
    print("checks: a finger on another gate or of another length is not merged")
    text = CASE.read_text().replace("X2 N1 G N2", "X2 N1 H N2")
    text = text.replace("X1 N2 G N1 VDD sg13_lv_pmos ad=0.2f pd=2u as=0.1f ps=1u w=0.5u l=0.13u",
                        "X1 N2 G N1 VDD sg13_lv_pmos ad=0.2f pd=2u as=0.1f ps=1u w=0.5u l=0.3u")
    source = tmp_path / "apart.spice"
    source.write_text(text)
    target = tmp_path / "merged.spice"
    assert run(source, target).returncode == 0
    merged = devices(target)
    assert sorted(merged) == ["X0", "X1", "X2", "X3"]
    assert all(params["m"] == "1" for _, params in merged.values())


@pytest.mark.parametrize("change", [
    ("w=1u l=1u pre_layout=0", "w=1u l=1u m=2 pre_layout=0"),
    ("w=1u l=1u pre_layout=0", "w=1u l=1u ng=2 pre_layout=0"),
    ("ad=0.1f pd=1u as=0.1f ps=1u w=1u", "ad=0.1f pd=1u as=0.1x ps=1u w=1u"),
    ("ad=0.1f pd=1u as=0.1f ps=1u w=1u", "pd=1u as=0.1f ps=1u w=1u"),
    (".subckt finger_case", "* no subcircuit"),
])
def test_garbled_netlist_fails(tmp_path, change):
    print(f"checks: {change[1]!r} fails the merge")
    source = tmp_path / "garbled.spice"
    source.write_text(CASE.read_text().replace(*change))
    assert run(source, tmp_path / "merged.spice").returncode != 0


def test_missing_netlist_fails(tmp_path):
    print("checks: a missing netlist fails the merge")
    assert run(tmp_path / "none.spice", tmp_path / "merged.spice").returncode != 0
