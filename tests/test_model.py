"""Model extraction and the Verilog-A model against known answers."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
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


GRID = (0.25, 0.30, 0.35, 0.40)
RINGS = [3600.0, 3300.0, 3000.0, 2850.0]
POINT = {"vin_ref": 0.30, "v_nl": 0.584, "r_out": 14.5e6, "k": 1.87,
         "i_int": 0.35e-9, "i_0": 0.46e-9, "beta": 0.38e-12}


def test_card_grid():
    print("checks: an even grid of four points, and its refusals")
    card = model.card(POINT, GRID, [4, 3, 2, 1])
    assert card["vin_first"] == 0.25 and card["vin_step"] == pytest.approx(0.05)
    assert card["f_ring4"] == 1 and card["k"] == 1.87 and card["beta"] == 0.38e-12
    with pytest.raises(MeasureError):
        model.card(POINT, (0.25, 0.30, 0.40, 0.45), [4, 3, 2, 1])
    with pytest.raises(MeasureError):
        model.card(POINT, GRID, [4, 3, 0, 1])
    with pytest.raises(MeasureError):
        model.card(POINT, (0.25, 0.30, 0.35), [4, 3, 2])


def test_card_missing_or_garbled_fails():
    print("checks: a card without k, or with i_int not a number, fails")
    with pytest.raises(MeasureError, match="k"):
        model.card({name: value for name, value in POINT.items() if name != "k"}, GRID, RINGS)
    with pytest.raises(MeasureError, match="i_int"):
        model.card(dict(POINT, i_int=float("nan")), GRID, RINGS)


def test_card_from_printed_figures():
    print("checks: the bench's printed units (MOhm, nA, pC) back to SI")
    found = {"vin_ref": 0.30, "v_nl": 0.584, "r_out": 14.5, "k": 1.87, "i_int": 0.35,
             "i_0": 0.46, "beta": 0.38, "f_ring_250": 3600, "f_ring_300": 3300,
             "f_ring_350": 3000, "f_ring_400": 2850}
    card = model.card_from_figures(found, GRID)
    for name, value in POINT.items():
        assert card[name] == pytest.approx(value, rel=1e-12), name
    assert card["f_ring2"] == 3300
    del found["beta"]
    with pytest.raises(MeasureError, match="beta"):
        model.card_from_figures(found, GRID)


def test_ring_frequency_between_and_beyond_the_grid():
    print("checks: log interpolation between grid points, end values held")
    assert model.ring_frequency(0.30, GRID, RINGS) == pytest.approx(3300.0)
    assert model.ring_frequency(0.275, GRID, RINGS) == pytest.approx(math.sqrt(3600 * 3300))
    assert model.ring_frequency(0.20, GRID, RINGS) == pytest.approx(3600.0)
    assert model.ring_frequency(0.45, GRID, RINGS) == pytest.approx(2850.0)


# regulation and the card from the doubler runs

def test_regulates_either_side():
    print("checks: NW at 2 mV runs at full speed, NW at 0.3 V regulates, NaN fails")
    assert not model.regulates(0.002)
    assert not model.regulates(-0.001)
    assert model.regulates(0.3)
    with pytest.raises(MeasureError):
        model.regulates(float("nan"))


def test_regulated_loads_known():
    print("checks: (2 - k) VIN on 20 pF each period, 2.574 nA and twice that at tt")
    light, heavy = model.regulated_loads(1.87, 0.30, 3300.0)
    assert light == pytest.approx(2.574e-9, rel=1e-9)
    assert heavy == pytest.approx(5.148e-9, rel=1e-9)
    light, _ = model.regulated_loads(1.90, 0.40, 1e5)
    assert light == pytest.approx(80e-9, rel=1e-9)
    for k, vin, frequency in ((2.1, 0.3, 3300.0), (0.0, 0.3, 3300.0), (1.87, 0.3, 0.0)):
        with pytest.raises(MeasureError):
            model.regulated_loads(k, vin, frequency)


# the light full-speed load, searched at ff_hot 0.25 V (k VIN 0.4643 V)

K_FF_HOT = 0.4643 / 0.25


def light_run(vhigh, nw):
    return {"vin": 0.25, "vhigh": vhigh, "nw": nw, "iout": 20.0, "iin": 90.0}


@pytest.mark.parametrize("vhigh, nw, answer, case", [
    (0.4640, 0.197, "heavier", "regulated at k VIN"),
    (0.4100, 0.150, "heavier", "regulated under 0.9 k VIN"),
    (0.2612, 0.001, "lighter", "full speed at 0.56 k VIN"),
    (0.4170, 0.001, "lighter", "full speed just under 0.9 k VIN (0.4179 V)"),
    (0.4400, 0.001, "accepted", "full speed at 0.95 k VIN"),
    (0.4643, 0.099, "accepted", "full speed at k VIN, NW just under 0.1 V"),
])
def test_light_answer_known(vhigh, nw, answer, case):
    print(f"checks: {case} answers {answer}")
    assert model.light_answer(light_run(vhigh, nw), K_FF_HOT) == answer


@pytest.mark.parametrize("figure", ["vhigh", "nw", "vin"])
def test_light_answer_missing_or_garbled_fails(figure):
    print(f"checks: a light run without {figure}, or with it not a number, fails")
    run = light_run(0.44, 0.001)
    del run[figure]
    with pytest.raises(MeasureError, match=figure):
        model.light_answer(run, K_FF_HOT)
    with pytest.raises(MeasureError, match=figure):
        model.light_answer(dict(light_run(0.44, 0.001), **{figure: float("nan")}), K_FF_HOT)
    with pytest.raises(MeasureError, match="ratio"):
        model.light_answer(light_run(0.44, 0.001), float("nan"))


def test_next_light_load_one_sided():
    print("checks: twice the load while every run regulated, a quarter while every run was low")
    assert model.next_light_load([(56.6e-9, "heavier")]) == pytest.approx(113.2e-9)
    assert model.next_light_load([(10e-9, "heavier"), (20e-9, "heavier")]) == pytest.approx(40e-9)
    assert model.next_light_load([(81.9e-9, "lighter")]) == pytest.approx(20.475e-9)
    assert model.next_light_load([(80e-9, "lighter"), (20e-9, "lighter")]) == pytest.approx(5e-9)


def test_next_light_load_bracket_both_orders():
    print("checks: the geometric mean of 5 nA and 20 nA, 10 nA, whichever answer came first")
    assert model.next_light_load([(5e-9, "heavier"), (20e-9, "lighter")]) == pytest.approx(10e-9)
    assert model.next_light_load([(20e-9, "lighter"), (5e-9, "heavier")]) == pytest.approx(10e-9)
    tried = [(81.9e-9, "lighter"), (20.475e-9, "lighter"), (5.11875e-9, "heavier")]
    assert model.next_light_load(tried) == pytest.approx(math.sqrt(5.11875e-9 * 20.475e-9))
    tried = [(30e-9, "heavier"), (60e-9, "heavier"), (120e-9, "lighter"), (84.85e-9, "heavier")]
    assert model.next_light_load(tried) == pytest.approx(math.sqrt(84.85e-9 * 120e-9))


@pytest.mark.parametrize("tried, case", [
    ([], "no run"),
    ([(20e-9, "heavier"), (10e-9, "lighter")], "regulated above a load that was too low"),
    ([(20e-9, "accepted")], "an answer other than heavier or lighter"),
    ([(0.0, "heavier")], "a load of 0 A"),
    ([(float("nan"), "lighter")], "a load that is not a number"),
])
def test_next_light_load_garbled_fails(tried, case):
    print(f"checks: {case} fails")
    with pytest.raises(MeasureError):
        model.next_light_load(tried)


def stepped_doubler(full_speed_above, share_below):
    """Light runs at ff_hot 0.25 V: regulated under one load, too low over another."""
    loads = []

    def run_light(load, attempt):
        loads.append(load)
        assert attempt == len(loads)
        if load < full_speed_above:
            return light_run(0.4640, 0.197)
        return light_run(0.4100 if load > share_below else 0.4400, 0.001)

    return run_light, loads


def test_search_light_accepts_the_first_try():
    print("checks: a first load inside the window runs once")
    run_light, loads = stepped_doubler(1e-9, 19e-9)
    load, run = model.search_light(2.5e-9, K_FF_HOT, run_light)
    assert load == 2.5e-9 and loads == [2.5e-9] and run["vhigh"] == 0.44


def test_search_light_brackets_down():
    print("checks: 81.9 nA, 20.5 nA, 5.1 nA, then 10.2 nA inside 6 nA to 19 nA")
    run_light, loads = stepped_doubler(6e-9, 19e-9)
    load, _ = model.search_light(81.9e-9, K_FF_HOT, run_light)
    assert loads[:3] == pytest.approx([81.9e-9, 20.475e-9, 5.11875e-9])
    assert load == pytest.approx(math.sqrt(5.11875e-9 * 20.475e-9))
    assert len(loads) == 4


def test_search_light_runs_out_fails():
    print("checks: a window that five tries miss fails, naming the loads tried")
    run_light, loads = stepped_doubler(10.0e-9, 10.1e-9)
    with pytest.raises(MeasureError, match=r"5 tries.*81.9 nA \(lighter\).*7.239 nA \(heavier\)"):
        model.search_light(81.9e-9, K_FF_HOT, run_light)
    assert len(loads) == 5


def test_search_light_never_accepts_a_garbled_run():
    print("checks: a light run with NW not a number fails the search")
    with pytest.raises(MeasureError, match="nw"):
        model.search_light(10e-9, K_FF_HOT, lambda load, attempt: light_run(0.44, float("nan")))


RHO = POINT["r_out"] * 3300.0
SLOWED = POINT["i_int"] * RHO / (POINT["v_nl"] - POINT["k"] * 0.30)


def full_speed_run(iout_na):
    """A full-speed doubler run at tt, 0.30 V, on the card's own line."""
    vhigh = POINT["v_nl"] - iout_na * 1e-9 * POINT["r_out"]
    draw = POINT["i_0"] + POINT["beta"] * 3300.0
    return {"vin": 0.30, "vhigh": vhigh, "ratio": vhigh / 0.30, "iout": iout_na,
            "iin": 2 * iout_na + draw * 1e9, "frequency": 3300.0, "nw": 0.002}


def regulated_runs():
    """No-load, light and heavy runs made from the card POINT, the no-load one regulated."""
    vhigh = POINT["k"] * 0.30
    no_load = {"vin": 0.30, "vhigh": vhigh, "ratio": POINT["k"], "iout": 0.0,
               "iin": (POINT["i_0"] + POINT["beta"] * SLOWED) * 1e9, "frequency": SLOWED,
               "nw": 0.45}
    return no_load, full_speed_run(2.6), full_speed_run(5.2)


def test_extract_regulated_known():
    print(f"checks: k, I_int, I_0, beta and V_nl back from runs made with them "
          f"(ring slowed to {SLOWED:.1f} Hz)")
    card = model.extract(*regulated_runs(), GRID, RINGS)
    for name, value in POINT.items():
        assert card[name] == pytest.approx(value, rel=1e-9), name


def test_extract_regulated_light_and_heavy_in_either_order():
    print("checks: the card is the same with the full-speed runs swapped")
    no_load, light, heavy = regulated_runs()
    card = model.extract(no_load, heavy, light, GRID, RINGS)
    for name, value in POINT.items():
        assert card[name] == pytest.approx(value, rel=1e-9), name


def test_extract_unregulated_is_the_full_speed_line():
    print("checks: no regulation, k the no-load ratio, I_0 and I_int 0, beta = I_q / f")
    no_load = {"vin": 0.30, "vhigh": 0.584, "ratio": 0.584 / 0.30, "iout": 0.0,
               "iin": 1.83, "frequency": 3310.0, "nw": 0.001}
    card = model.extract(no_load, full_speed_run(1.0), full_speed_run(4.0), GRID, RINGS)
    assert card["k"] == pytest.approx(0.584 / 0.30, rel=1e-12)
    assert card["v_nl"] == 0.584
    assert card["r_out"] == pytest.approx(14.5e6, rel=1e-9)
    assert card["i_int"] == 0 and card["i_0"] == 0
    assert card["beta"] == pytest.approx(1.83e-9 / 3300.0, rel=1e-12)


@pytest.mark.parametrize("slowed", ["light", "heavy"])
def test_extract_regulated_full_speed_point_fails(slowed):
    print(f"checks: a {slowed} run with NW at 0.3 V is refused as a full-speed point")
    runs = dict(zip(("no_load", "light", "heavy"), regulated_runs()))
    runs[slowed]["nw"] = 0.3
    with pytest.raises(MeasureError, match="regulated"):
        model.extract(runs["no_load"], runs["light"], runs["heavy"], GRID, RINGS)


@pytest.mark.parametrize("field, value, reason, case", [
    ("vhigh", 1.96 * 0.30, "full-speed line", "regulated at 1.96 VIN, above the 1.947 full-speed line"),
    ("frequency", 3400.0, "full speed", "a regulated run at 3400 Hz, above full speed"),
    ("iin", 3.0, "draw", "a regulated draw above the full-speed one (beta below 0)"),
])
def test_extract_refuses_an_impossible_regulated_run(field, value, reason, case):
    print(f"checks: {case} fails")
    no_load, light, heavy = regulated_runs()
    no_load[field] = value
    with pytest.raises(MeasureError, match=reason):
        model.extract(no_load, light, heavy, GRID, RINGS)


@pytest.mark.parametrize("figure", ["nw", "iin", "vhigh"])
def test_extract_missing_or_garbled_figure_fails(figure):
    print(f"checks: a run without {figure}, or with it not a number, fails")
    no_load, light, heavy = regulated_runs()
    del light[figure]
    with pytest.raises(MeasureError, match=figure):
        model.extract(no_load, light, heavy, GRID, RINGS)
    no_load, light, heavy = regulated_runs()
    no_load[figure] = float("nan")
    with pytest.raises(MeasureError, match=figure):
        model.extract(no_load, light, heavy, GRID, RINGS)


# NW from the doubler's raw file

def test_well_level_known(simulate):
    print("checks: NW averaged over the hold's whole periods only, 0.300 V")
    folder = simulate("doubler_well.spice")
    assert model.well_level(folder) == pytest.approx(0.300, abs=1e-3)


def test_well_level_without_nw_fails(tmp_path):
    print("checks: a raw file without v(xdut.nw) fails")
    text = (ROOT / "tests" / "cases" / "doubler_well.spice").read_text()
    (tmp_path / "deck.spice").write_text(text.replace(" v(xdut.nw)", ""))
    subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, timeout=120)
    assert (tmp_path / "doubler.raw").is_file()
    with pytest.raises(MeasureError, match="xdut.nw"):
        model.well_level(tmp_path)


def test_well_level_truncated_fails(simulate):
    print("checks: a truncated raw file fails")
    folder = simulate("doubler_well.spice")
    raw = folder / "doubler.raw"
    raw.write_bytes(raw.read_bytes()[:-1000])
    with pytest.raises(MeasureError):
        model.well_level(folder)


# Verilog-A model against its own equations

CARD = model.card(POINT, GRID, RINGS)

# a card from a run that never regulated: k the no-load ratio, printed to 6 digits
CARD_FULL_SPEED = model.card(dict(POINT, k=1.94666, i_int=0.0, i_0=0.0, beta=1.83e-9 / 3300.0),
                             GRID, RINGS)


def expected(card, vin, iload):
    """VHIGH and input current from the model's equations, written out here."""
    logs = [math.log(card[f"f_ring{index}"]) for index in range(1, 5)]

    def frequency(v):
        position = min(max((v - GRID[0]) / 0.05, 0.0), 3.0)
        index = min(int(position), 2)
        return math.exp(logs[index] + (position - index) * (logs[index + 1] - logs[index]))

    f_max = frequency(vin)
    rho = card["r_out"] * frequency(card["vin_ref"])
    v_open = card["v_nl"] * vin / card["vin_ref"]
    vhigh = v_open - iload * rho / f_max
    ring = f_max
    if card["k"] * card["vin_ref"] < 0.9999 * card["v_nl"] and vin > 0:
        vhigh = min(vhigh, card["k"] * vin - iload * 1e3)
        needed = max(iload + card["i_int"], 0.0) * rho / (v_open - card["k"] * vin)
        ring = min(f_max, needed)
    iin = 2 * iload + (card["i_0"] + card["beta"] * ring) * vin / card["vin_ref"]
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


def operating_point(compiled, card, vin, iload):
    deck = model.model_deck(compiled / "teadub.osdi", card,
                            model.OPERATING_POINT.format(vin=vin, iload=iload))
    (compiled / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=compiled,
                            capture_output=True, text=True, timeout=60)
    found = model.figures(result.stdout)
    if "vhigh" not in found or "iin" not in found:
        pytest.fail(f"the model run printed no operating point:\n{result.stdout}\n{result.stderr}")
    return found


@pytest.mark.parametrize("vin,iload", [(0.30, 0.0), (0.30, 0.1e-9), (0.30, 1.3e-9), (0.30, 2e-9),
                                       (0.30, 4e-9), (0.25, 0.1e-9), (0.325, 4e-9),
                                       (0.40, 1e-9), (0.45, 1e-9), (0.0, 0.0)])
def test_model_equations(compiled, vin, iload):
    print(f"checks: model VHIGH and input current at VIN {vin} V, {iload} A")
    found = operating_point(compiled, CARD, vin, iload)
    vhigh, iin = expected(CARD, vin, iload)
    print(found, vhigh, iin)
    assert found["vhigh"] == pytest.approx(vhigh, abs=1e-6)
    assert found["iin"] == pytest.approx(iin, rel=2e-5, abs=1e-15)


def test_model_regulated_at_light_load(compiled):
    print("checks: 0.561 V (1.87 VIN) at 0.1 nA, the ring slowed to 936 Hz for 0.45 nA")
    found = operating_point(compiled, CARD, 0.30, 0.1e-9)
    ring = 0.45e-9 * RHO / 0.023
    assert found["vhigh"] == pytest.approx(0.561, abs=1e-6)
    assert found["iin"] == pytest.approx(0.2e-9 + 0.46e-9 + 0.38e-12 * ring, rel=2e-5)
    assert found["iin"] == pytest.approx(1.0158e-9, rel=1e-4)


def test_model_full_speed_at_heavy_load(compiled):
    print("checks: 0.526 V (0.584 V less 4 nA on 14.5 MOhm) and 9.714 nA in at 4 nA")
    found = operating_point(compiled, CARD, 0.30, 4e-9)
    assert found["vhigh"] == pytest.approx(0.526, abs=1e-6)
    assert found["iin"] == pytest.approx(9.714e-9, rel=2e-5)


def test_model_without_the_mode_is_the_full_speed_line(compiled):
    print("checks: a card with k at the no-load ratio gives 0.584 V and 1.83 nA with no load")
    found = operating_point(compiled, CARD_FULL_SPEED, 0.30, 0.0)
    assert found["vhigh"] == pytest.approx(0.584, abs=1e-6)
    assert found["iin"] == pytest.approx(1.83e-9, rel=2e-5)
    found = operating_point(compiled, CARD_FULL_SPEED, 0.25, 1e-9)
    vhigh, iin = expected(CARD_FULL_SPEED, 0.25, 1e-9)
    assert found["vhigh"] == pytest.approx(vhigh, abs=1e-6)
    assert found["iin"] == pytest.approx(iin, rel=2e-5)


def test_model_load_sweep_across_the_knee(compiled):
    print("checks: a DC sweep from 0 to 6 nA converges on the equations at every point")
    print("       (reltol 1e-6, since the default 1e-3 stops up to 0.2 mV short at the knee)")
    body = "\n".join(["vsupply vin 0 0.3", "nmodel vin vhigh 0 card", "iload vhigh 0 0",
                      ".options reltol=1e-6", ".control", "set num_threads=1", "dc iload 0 6e-9 0.05e-9",
                      "let iin = -i(vsupply)", "wrdata sweep.txt v(vhigh) iin", ".endc"])
    (compiled / "sweep.sp").write_text(model.model_deck(compiled / "teadub.osdi", CARD, body))
    subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=compiled, capture_output=True, timeout=60)
    table = np.loadtxt(compiled / "sweep.txt")
    assert len(table) == 121
    for load, vhigh, iin in zip(table[:, 0], table[:, 1], table[:, 3]):
        want_vhigh, want_iin = expected(CARD, 0.30, load)
        assert vhigh == pytest.approx(want_vhigh, abs=1e-6), load
        assert iin == pytest.approx(want_iin, rel=1e-5), load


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
