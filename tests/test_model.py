"""Model extraction and the Verilog-A model against known answers."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from teadub import model
from teadub.rawfile import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def test_figures_known():
    print("checks: name = number lines, a later line winning")
    text = "probe\nvhigh = 0.55\n  iin =  5.5e-09 \nvhigh = 0.56\nv(vhigh) = 1\n"
    assert model.figures(text) == {"vhigh": 0.56, "iin": 5.5e-9}


def test_figures_garbled_fails():
    print("checks: a figure that is not a number fails")
    with pytest.raises(MeasureError):
        model.figures("vhigh = 0.5x\n")


def test_loads_scale_with_frequency():
    print("checks: 0.3 pC and 1.2 pC a period at typical, capped at 1 nA and 4 nA")
    light, heavy = model.loads(3282.0)
    assert light == pytest.approx(0.9846e-9, rel=1e-3)
    assert heavy == pytest.approx(3.9384e-9, rel=1e-3)
    assert model.loads(54.0)[0] == pytest.approx(16.2e-12, rel=1e-3)
    assert model.loads(1e5) == pytest.approx((1e-9, 4e-9))


@pytest.mark.parametrize("frequency", [0.0, -50.0, float("nan")])
def test_loads_without_frequency_fail(frequency):
    print(f"checks: ring frequency {frequency} fails")
    with pytest.raises(MeasureError):
        model.loads(frequency)


def test_output_resistance_both_orders():
    print("checks: 15 MOhm from two loads given in either order")
    forward = model.output_resistance(1e-9, 0.569, 4e-9, 0.524)
    backward = model.output_resistance(4e-9, 0.524, 1e-9, 0.569)
    assert forward == pytest.approx(15e6, rel=1e-6)
    assert backward == pytest.approx(15e6, rel=1e-6)


def test_output_resistance_swapped_sign_fails():
    print("checks: VHIGH rising with load (a swapped current sign) fails")
    with pytest.raises(MeasureError):
        model.output_resistance(1e-9, 0.524, 4e-9, 0.569)


def test_output_resistance_equal_loads_fail():
    print("checks: two runs at one load fail")
    with pytest.raises(MeasureError):
        model.output_resistance(2e-9, 0.55, 2e-9, 0.56)


def test_vhigh_error_known():
    print("checks: error in percent of the transistors, unsigned, not symmetric")
    assert model.vhigh_error(0.55, 0.5) == pytest.approx(10.0)
    assert model.vhigh_error(0.45, 0.5) == pytest.approx(10.0)
    assert model.vhigh_error(0.5, 0.55) == pytest.approx(9.0909, rel=1e-4)


def test_vhigh_error_without_transistor_fails():
    print("checks: a transistor VHIGH of 0 V fails")
    with pytest.raises(MeasureError):
        model.vhigh_error(0.55, 0.0)


def test_efficiency_known():
    print("checks: 0.56 V at 2 nA from 0.3 V at 5.6 nA is 66.7 percent")
    assert model.efficiency(0.3, 5.6e-9, 0.56, 2e-9) == pytest.approx(66.667, rel=1e-4)
    with pytest.raises(MeasureError):
        model.efficiency(0.3, -5.6e-9, 0.56, 2e-9)


HEADER = """* tt iload=2e-09
.lib /kit/models.lib mos_tt
.temp 27
.param vdd=0.3
.param iload=2e-09
"""

BENCH = """* Doubler
.include ip/teadub_ring_lo.spice
.include ip/teadub.spice
.param vdd=0.30 iload=2n
.param settle=16
xdut vin vhigh pg 0 teadub
"""


def test_deck_assembly():
    print("checks: params set, leaf cells dropped, other includes absolute")
    text = model.deck("* run", HEADER, "/run/cells.spice", BENCH, Path("/project"),
                      ["ip/teadub_ring_lo.spice"], {"vdd": 0.25, "iload": 1e-9})
    lines = text.splitlines()
    assert lines[0] == "* run"
    assert ".param vdd=0.25" in lines and ".param iload=1e-09" in lines
    assert ".param vdd=0.3" not in lines and ".param iload=2e-09" not in lines
    assert ".include /run/cells.spice" in lines
    assert ".include /project/ip/teadub.spice" in lines
    assert not any("teadub_ring_lo" in line for line in lines)
    assert ".param settle=16" in lines
    assert not any(line.startswith(".param vdd=0.30") for line in lines)
    assert lines.index(".include /run/cells.spice") < lines.index("xdut vin vhigh pg 0 teadub")


def test_deck_new_param_added():
    print("checks: a param that the header lacks is added")
    text = model.deck("* run", HEADER.replace(".param iload=2e-09\n", ""), "/c.spice", BENCH,
                      Path("/p"), [], {"vdd": 0.4, "iload": 0})
    assert ".param iload=0" in text.splitlines()


def test_deck_mixed_param_fails():
    print("checks: a bench .param line that mixes set and kept names fails")
    with pytest.raises(MeasureError):
        model.deck("* run", HEADER, "/c.spice", BENCH.replace("iload=2n", "iload=2n settle=3"),
                   Path("/p"), [], {"vdd": 0.3, "iload": 2e-9})


def test_deck_empty_bench_fails():
    print("checks: an empty bench fails")
    with pytest.raises(MeasureError):
        model.deck("* run", HEADER, "/c.spice", "", Path("/p"), [], {"vdd": 0.3})


def test_card_grid():
    print("checks: an even grid of four points, and its refusals")
    card = model.card(0.3, 0.584, 13.4e6, 1.78e-9, (0.25, 0.30, 0.35, 0.40), [4, 3, 2, 1])
    assert card["vin_first"] == 0.25 and card["vin_step"] == pytest.approx(0.05)
    assert card["f_ring4"] == 1
    with pytest.raises(MeasureError):
        model.card(0.3, 0.584, 13.4e6, 1.78e-9, (0.25, 0.30, 0.40, 0.45), [4, 3, 2, 1])
    with pytest.raises(MeasureError):
        model.card(0.3, 0.584, 13.4e6, 1.78e-9, (0.25, 0.30, 0.35, 0.40), [4, 3, 0, 1])
    with pytest.raises(MeasureError):
        model.card(0.3, 0.584, 13.4e6, 1.78e-9, (0.25, 0.30, 0.35), [4, 3, 2])


# Verilog-A model against its own equations

CARD = {"vin_ref": 0.30, "v_nl": 0.58, "r_out": 15e6, "i_q": 2e-9,
        "vin_first": 0.25, "vin_step": 0.05,
        "f_ring1": 4000.0, "f_ring2": 3000.0, "f_ring3": 2000.0, "f_ring4": 1000.0}


def expected(vin, iload):
    """VHIGH and input current from the model's equations, written out here."""
    grid = [0.25, 0.30, 0.35, 0.40]
    logs = [math.log(CARD[f"f_ring{k}"]) for k in range(1, 5)]

    def frequency(v):
        position = min(max((v - grid[0]) / 0.05, 0.0), 3.0)
        index = min(int(position), 2)
        return math.exp(logs[index] + (position - index) * (logs[index + 1] - logs[index]))

    ratio = frequency(0.30) / frequency(vin)
    vhigh = CARD["v_nl"] * vin / 0.30 - iload * CARD["r_out"] * ratio
    iin = 2 * iload + CARD["i_q"] * vin / 0.30 / ratio
    return vhigh, iin


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    folder = tmp_path_factory.mktemp("model")
    result = subprocess.run(["openvaf", str(ROOT / "model" / "teadub.va"),
                             "-o", str(folder / "teadub.osdi")],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"openvaf failed:\n{result.stdout}\n{result.stderr}")
    return folder


@pytest.mark.parametrize("vin,iload", [(0.30, 2e-9), (0.25, 0.1e-9), (0.325, 4e-9),
                                       (0.40, 1e-9), (0.45, 1e-9)])
def test_model_equations(compiled, vin, iload):
    print(f"checks: model VHIGH and input current at VIN {vin} V, {iload} A")
    deck = model.model_deck(compiled / "teadub.osdi", CARD,
                            model.OPERATING_POINT.format(vin=vin, iload=iload))
    (compiled / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=compiled,
                            capture_output=True, text=True, timeout=60)
    found = model.figures(result.stdout)
    vhigh, iin = expected(vin, iload)
    print(found, vhigh, iin)
    assert found["vhigh"] == pytest.approx(vhigh, abs=1e-6)
    assert found["iin"] == pytest.approx(iin, rel=1e-6)


def test_bench_fails_on_a_failed_simulation(tmp_path):
    print("checks: the model bench exits non-zero when its simulations fail")
    (tmp_path / "header.spice").write_text("* tt iload=2e-09\n.param vdd=0.3\n.param iload=2e-09\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    if not (ROOT / "build" / "model" / "teadub.osdi").is_file():
        pytest.fail("build/model/teadub.osdi is missing: run make model")
    environment = dict(SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_VDD="0.3", SIGNOFF_ILOAD="2e-9", SIGNOFF_CORNER="tt",
                       PATH=__import__("os").environ["PATH"])
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=environment,
                            capture_output=True, text=True, timeout=300)
    print(result.stderr.strip().splitlines()[-1])
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr


def test_bench_fails_without_its_environment():
    print("checks: the model bench exits non-zero outside a sign-off run")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")],
                            env={"PATH": __import__("os").environ["PATH"]},
                            capture_output=True, text=True, timeout=60)
    print(result.stderr.strip())
    assert result.returncode != 0 and "SIGNOFF_HEADER" in result.stderr
