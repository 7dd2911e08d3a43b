"""Wiring table on small netlists with known sums"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "wiring"
README = "# Title\n\nBefore.\n\n<!-- wiring: begin -->\nold table\n<!-- wiring: end -->\n\nAfter.\n"


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / "netlists")
    (tmp_path / "README.md").write_text(README)
    return tmp_path


def wiring(folder):
    result = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "wiring.py"),
         "--netlists", str(folder / "netlists"), "--readme", str(folder / "README.md")],
        capture_output=True, text=True)
    print(result.stdout.strip())
    print(result.stderr.strip())
    return result.returncode, (folder / "README.md").read_text(), result.stderr


def rows(text):
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Net", "---"):
            found[cells[0]] = cells[1:4]
            if cells[4]:
                found[cells[4]] = cells[5:8]
    return found


def test_known_sums(work):
    print("checks: macro, blocks with the 2 fF estimate, and the increase on every net")
    code, text, error = wiring(work)
    assert code == 0, error
    table = rows(text)
    assert table["A1"] == ["2.50 fF", "2.85 fF", "-0.35 fF"]
    assert table["A4"] == ["4.00 fF", "2.75 fF", "1.25 fF"]
    assert table["A5"] == ["5.00 fF", "2.75 fF", "2.25 fF"]
    assert table["T2"] == ["20.00 fF", "9.00 fF", "11.00 fF"]
    assert table["T5"] == ["50.00 fF", "9.00 fF", "41.00 fF"]
    assert "NW" not in table


def test_capacitor_on_both_nets(work):
    print("checks: a capacitor between two listed nets counts on each of them")
    code, text, error = wiring(work)
    assert code == 0, error
    table = rows(text)
    assert table["A2"] == ["2.50 fF", "2.85 fF", "-0.35 fF"]
    assert table["T1"] == ["11.00 fF", "9.00 fF", "2.00 fF"]
    assert table["A3"] == ["3.00 fF", "2.95 fF", "0.05 fF"]
    assert table["T3"] == ["30.00 fF", "9.20 fF", "20.80 fF"]


def test_only_the_marked_part_changes(work):
    print("checks: the text around the markers stays, and the generator is named")
    code, text, error = wiring(work)
    assert code == 0, error
    assert text.startswith("# Title\n\nBefore.\n\n<!-- wiring: begin -->\n")
    assert text.endswith("<!-- wiring: end -->\n\nAfter.\n")
    assert "old table" not in text
    assert "`make wiring`" in text
    code, again, error = wiring(work)
    assert code == 0 and again == text


def test_nw_row(work):
    print("checks: NW in the macro adds a row from ring_lo and teadub_speed, without the estimate")
    macro = work / "netlists" / "teadub.spice"
    macro.write_text(macro.read_text().replace(".ends", "C12 nw VSS 7e-15\nC13 nw a5 1e-15\n.ends"))
    lo = work / "netlists" / "teadub_ring_lo.spice"
    lo.write_text(lo.read_text().replace("A5\n", "A5 NW\n", 1).replace(".ends", "C6 NW VSS 3e-15\n.ends"))
    (work / "netlists" / "teadub_speed.spice").write_text(
        "* speed\n.subckt teadub_speed VIN VHIGH VSS NW\nC0 NW VSS 1.5e-15\n.ends\n")
    code, text, error = wiring(work)
    assert code == 0, error
    table = rows(text)
    assert table["NW"] == ["8.00 fF", "4.50 fF", "3.50 fF"]
    assert table["A5"] == ["6.00 fF", "2.75 fF", "3.25 fF"]


def test_nw_without_speed_netlist_fails(work):
    print("checks: NW in the macro with no teadub_speed netlist fails")
    macro = work / "netlists" / "teadub.spice"
    macro.write_text(macro.read_text().replace(".ends", "C12 nw VSS 7e-15\n.ends"))
    code, text, error = wiring(work)
    assert code != 0 and "teadub_speed" in error
    assert text == README


def test_missing_netlist_fails(work):
    print("checks: a missing block netlist fails and leaves the README alone")
    (work / "netlists" / "teadub_ring_hi.spice").unlink()
    code, text, error = wiring(work)
    assert code != 0 and "missing" in error
    assert text == README


@pytest.mark.parametrize("old, new", [
    ("C3 a3 VSS 3e-15", "C3 a3 VSS"),
    ("C3 a3 VSS 3e-15", "C3 a3 VSS 3x-15"),
    (".ends teadub\n", ""),
    (".subckt teadub VIN VHIGH PG VSS\n", ""),
    ("C9 t3 VSS 30e-15\n", ""),
])
def test_garbled_netlist_fails(work, old, new):
    print(f"checks: the macro with {old.strip()!r} made {new.strip()!r} fails")
    macro = work / "netlists" / "teadub.spice"
    text = macro.read_text()
    assert old in text
    macro.write_text(text.replace(old, new))
    code, readme, error = wiring(work)
    assert code != 0 and error
    assert readme == README


def test_missing_markers_fail(work):
    print("checks: a README without its markers fails")
    (work / "README.md").write_text("# Title\n")
    code, text, error = wiring(work)
    assert code != 0 and "wiring: begin" in error
