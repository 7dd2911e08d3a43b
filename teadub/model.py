"""Averaged-model extraction"""

import math
import re
import subprocess

import numpy as np

from . import measure
from .rawfile import MeasureError, read

# VINs at which ring_lo's frequency on sc is taken, an even grid
GRID = (0.25, 0.30, 0.35, 0.40)

# The output-resistance loads carry a fixed charge per ring period, so they
# droop VHIGH by about the same share at every corner (about 15 mV and 60 mV
# on 20 pF of flying capacitors). A cap keeps them inside the load range where
# the ring runs fast and the droop is small anyway.
LIGHT_CHARGE = 0.3e-12
LIGHT_CAP = 1e-9
HEAVY_FACTOR = 4

# Once the no-load run regulates, those loads would sit in the regulated range
# at tt. The first light load then carries each full-speed period the charge
# that (2 - k) VIN puts on 20 pF, the most that the full-speed line can lie
# above k VIN, so VHIGH falls under k VIN. The heavy load is twice that, and
# no cap applies, since at ff_hot the mode holds up to some tens of nanoamperes.
REGULATED_CAP = 20e-12
REGULATED_HEAVY_FACTOR = 2

# NW averages above this in a run whose loop slowed the ring
NW_ENGAGED = 0.1

# At ff_hot the output resistance is several times 1 / (f 20 pF), so the
# first light load can land far below k VIN, where VHIGH's leakage and so the
# draw are much smaller than in the regulated run. The light load is searched
# instead, for a run at full speed with VHIGH at LIGHT_SHARE of k VIN or more.
LIGHT_SHARE = 0.9
LIGHT_TRIES = 5
LIGHT_FIGURES = ("vin", "vhigh", "nw")

# card values as the bench prints them, and their scale to SI units
PRINTED = {"vin_ref": 1.0, "v_nl": 1.0, "r_out": 1e6, "k": 1.0,
           "i_int": 1e-9, "i_0": 1e-9, "beta": 1e-12}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
FAILED = ("error", "timestep too small", "singular matrix", "no such")


def grid_name(vin):
    """Figure name of the ring frequency at one grid VIN, as f_ring_300."""
    return f"f_ring_{vin * 1000:.0f}"


def simulate(folder, text):
    """Run one deck with ngspice in its own folder and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text(errors="replace")
    lines = [line.strip().lower() for line in output.splitlines()]
    bad = [line for line in lines if line.startswith(FAILED)]
    if result.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed in {folder} (exit {result.returncode}): "
                           f"{bad[0] if bad else 'see run.log'}")
    return output


def figures(text):
    """Every 'name = number' line of a log; a later line wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"figure {match.group(1)} is not a number: {match.group(2)}")
    return found


def loads(frequency):
    """Light and heavy output-resistance loads for a ring frequency in hertz."""
    if not frequency > 0:
        raise MeasureError(f"no ring frequency to scale the loads by ({frequency})")
    light = min(LIGHT_CHARGE * frequency, LIGHT_CAP)
    return light, HEAVY_FACTOR * light


def regulated_loads(k, vin, frequency):
    """Light and heavy loads that hold the loop at full speed, for a no-load ratio k."""
    if not 0 < k < 2:
        raise MeasureError(f"a regulated no-load ratio of {k} is outside 0 to 2")
    if not vin > 0 or not frequency > 0:
        raise MeasureError(f"no VIN or full-speed frequency to size the loads by ({vin}, {frequency})")
    light = (2 - k) * vin * REGULATED_CAP * frequency
    return light, REGULATED_HEAVY_FACTOR * light


def light_answer(run, k):
    """'heavier' for a regulated light run, 'lighter' for one under LIGHT_SHARE of k VIN, else 'accepted'."""
    check_run("light", run, LIGHT_FIGURES)
    if not 0 < k < 2:
        raise MeasureError(f"a regulated no-load ratio of {k} is outside 0 to 2")
    if regulates(run["nw"]):
        return "heavier"
    if run["vhigh"] < LIGHT_SHARE * k * run["vin"]:
        return "lighter"
    return "accepted"


def next_light_load(tried):
    """The next light load from the (load, answer) pairs tried so far.

    The load doubles while every run regulated, falls to a quarter while every
    run was too low, and once both were seen takes the geometric mean of the
    bracket between them.
    """
    if not tried:
        raise MeasureError("no light run to take the next load from")
    loads_by = {"heavier": [], "lighter": []}
    for load, answer in tried:
        if answer not in loads_by:
            raise MeasureError(f"a light run answered {answer!r}")
        if not load > 0 or not math.isfinite(load):
            raise MeasureError(f"a light load of {load} A is not positive")
        loads_by[answer].append(load)
    heavier, lighter = loads_by["heavier"], loads_by["lighter"]
    if not lighter:
        return 2 * max(heavier)
    if not heavier:
        return min(lighter) / 4
    low, high = max(heavier), min(lighter)
    if not low < high:
        raise MeasureError(
            f"the light runs disagree: regulated at {low * 1e9:.4g} nA, "
            f"too low at {high * 1e9:.4g} nA")
    return math.sqrt(low * high)


def search_light(first, k, run_light, tries=LIGHT_TRIES):
    """The accepted light load and its run, calling run_light(load, attempt) at most tries times."""
    tried = []
    load = first
    for attempt in range(1, tries + 1):
        run = run_light(load, attempt)
        answer = light_answer(run, k)
        if answer == "accepted":
            return load, run
        tried.append((load, answer))
        if attempt < tries:
            load = next_light_load(tried)
    listed = ", ".join(f"{load * 1e9:.4g} nA ({answer})" for load, answer in tried)
    raise MeasureError(
        f"no light load in {tries} tries ran at full speed with VHIGH at {LIGHT_SHARE:g} k VIN "
        f"or more: {listed}")


def hold_window(time, vec, where):
    """First and last rising ring edge of a run's hold window, and the whole periods between."""
    held = np.nonzero(vec["v(hold)"] > 0.5)[0]
    if len(held) == 0:
        raise MeasureError(f"{where}: the run never reached its hold window")
    return measure.whole_periods(
        time, vec["v(xdut.a1)"], 0.5 * vec["v(target)"][-1], start=time[held[0]])


def hold_averages(folder, raw, nodes):
    """Averages of nodes over a run's hold window, in whole ring periods, and VIN's target."""
    time, vec = read(folder / raw, list(nodes) + ["v(hold)", "v(xdut.a1)", "v(target)"])
    start, stop, _ = hold_window(time, vec, f"{folder.name}/{raw}")
    averages = {node: measure.average(time, vec[node], start, stop) for node in nodes}
    return averages, float(vec["v(target)"][-1])


def well_level(folder, raw="doubler.raw"):
    """NW's average over a run's hold window, in whole ring periods."""
    levels, _ = hold_averages(folder, raw, ["v(xdut.nw)"])
    return levels["v(xdut.nw)"]


def regulates(nw):
    """Whether a run's NW average shows the loop slowing the ring."""
    if not math.isfinite(nw):
        raise MeasureError(f"NW's average is not a number ({nw})")
    return nw > NW_ENGAGED


def ring_frequency(vin, grid, frequencies):
    """Full-speed ring frequency at VIN, log-interpolated on the grid and held at its ends."""
    return math.exp(np.interp(vin, grid, np.log(frequencies)))


def output_resistance(load_a, vhigh_a, load_b, vhigh_b):
    """Slope of VHIGH against load between two runs, in either order."""
    if load_a == load_b:
        raise MeasureError("the two output-resistance runs have the same load")
    resistance = (vhigh_a - vhigh_b) / (load_b - load_a)
    if not resistance > 0:
        raise MeasureError(
            f"VHIGH does not fall as the load rises ({vhigh_a:.5f} V at {load_a:.3g} A, "
            f"{vhigh_b:.5f} V at {load_b:.3g} A)")
    return resistance


def vhigh_error(model, transistor):
    """Unsigned error of the model's VHIGH in percent of the transistors'."""
    if not transistor > 0:
        raise MeasureError(f"the transistor VHIGH is not positive ({transistor})")
    return 100.0 * abs(model - transistor) / transistor


def efficiency(vin, iin, vhigh, iout):
    """Output power over input power in percent, for currents into VIN and out of VHIGH."""
    if not vin * iin > 0:
        raise MeasureError(f"no input power (VIN {vin} V, {iin} A)")
    return 100.0 * vhigh * iout / (vin * iin)


def deck(title, header, netlist, bench, root, dropped, params):
    """A run deck: the sign-off header with params set, the cells, and a bench body.

    Includes listed in dropped are left out, because the netlist holds those
    cells. Other includes are made absolute, and the bench's own .param lines
    for names in params are left out, since the header sets them.
    """
    lines = [title]
    set_names = set()
    for line in header.splitlines():
        match = PARAM.match(line)
        if match:
            name = match.group(1).split("=", 1)[0].strip()
            if name in params:
                lines.append(f".param {name}={params[name]}")
                set_names.add(name)
                continue
        lines.append(line)
    lines += [f".param {name}={value}" for name, value in params.items() if name not in set_names]
    lines.append(f".include {netlist}")

    body = bench.splitlines()
    if not body:
        raise MeasureError("the bench deck is empty")
    for line in body[1:]:
        match = INCLUDE.match(line)
        if match:
            path = match.group(1)
            if path in dropped:
                continue
            lines.append(f".include {root / path}")
            continue
        match = PARAM.match(line)
        if match:
            names = [item.split("=", 1)[0].strip() for item in match.group(1).split()]
            kept = [name for name in names if name not in params]
            if not kept:
                continue
            if len(kept) < len(names):
                raise MeasureError(f"a bench .param line mixes set and kept names: {line.strip()}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def card(point, grid, frequencies):
    """Model parameters, in the model's own names, from the point values and the ring grid."""
    missing = [name for name in PRINTED if name not in point]
    if missing:
        raise MeasureError(f"the card lacks {', '.join(missing)}")
    if len(grid) != 4 or len(frequencies) != 4:
        raise MeasureError("the ring-frequency grid needs four points")
    steps = [round(b - a, 6) for a, b in zip(grid, grid[1:])]
    if len(set(steps)) != 1 or steps[0] <= 0:
        raise MeasureError(f"the ring-frequency grid is not even: {grid}")
    if not min(frequencies) > 0:
        raise MeasureError(f"the ring stopped at a grid point: {frequencies}")
    values = {name: float(point[name]) for name in PRINTED}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"the card's {', '.join(bad)} is not a number")
    values.update({"vin_first": grid[0], "vin_step": steps[0]})
    for index, frequency in enumerate(frequencies, 1):
        values[f"f_ring{index}"] = frequency
    return values


def card_from_figures(found, grid):
    """A card from the figures that the model bench printed."""
    names = list(PRINTED) + [grid_name(vin) for vin in grid]
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the model bench printed no {', '.join(missing)}")
    point = {name: found[name] * scale for name, scale in PRINTED.items()}
    return card(point, grid, [found[grid_name(vin)] for vin in grid])


RUN_FIGURES = ("vin", "vhigh", "iin", "iout", "frequency", "nw")


def check_run(name, run, figures=RUN_FIGURES):
    """Refuse a doubler run that lacks a figure or holds one that is not a number."""
    missing = [figure for figure in figures if figure not in run]
    if missing:
        raise MeasureError(f"the {name} run has no {', '.join(missing)}")
    bad = [figure for figure in figures if not math.isfinite(run[figure])]
    if bad:
        raise MeasureError(f"the {name} run's {', '.join(bad)} is not a number")


def full_speed(name, run):
    """Refuse a run meant for the full-speed line whose loop slowed the ring."""
    if regulates(run["nw"]):
        raise MeasureError(
            f"the {name} run was regulated (NW {run['nw']:.3f} V, VHIGH {run['vhigh']:.4f} V), "
            f"so it is no full-speed point")
    if not run["iout"] > 0:
        raise MeasureError(f"the {name} run carried no load current")


def extract(no_load, light, heavy, grid, frequencies):
    """The card from the doubler runs (post figures with nw) and the ring grid.

    When the no-load run did not regulate, k is its ratio, the IP's draw
    scales with the ring frequency alone, and the model is the full-speed line.
    """
    for name, run in (("no-load", no_load), ("light", light), ("heavy", heavy)):
        check_run(name, run)
    full_speed("light", light)
    full_speed("heavy", heavy)
    r_out = output_resistance(light["iout"] * 1e-9, light["vhigh"],
                              heavy["iout"] * 1e-9, heavy["vhigh"])
    vin_ref = no_load["vin"]
    if not vin_ref > 0:
        raise MeasureError(f"the no-load run's VIN is not positive ({vin_ref})")
    f_ref = ring_frequency(vin_ref, grid, frequencies)
    k = no_load["vhigh"] / vin_ref
    draw = (no_load["iin"] - 2 * no_load["iout"]) * 1e-9
    if not draw > 0:
        raise MeasureError(f"the no-load run drew no current ({no_load['iin']} nA)")
    point = {"vin_ref": vin_ref, "r_out": r_out, "k": k}

    # full-speed no-load run: today's line
    if not regulates(no_load["nw"]):
        point.update(v_nl=no_load["vhigh"], i_int=0.0, i_0=0.0, beta=draw / f_ref)
        return card(point, grid, frequencies)

    # regulated: V_nl from the full-speed line, I_int from the slowed ring
    v_nl = (light["vhigh"] + light["iout"] * 1e-9 * r_out) * vin_ref / light["vin"]
    headroom = v_nl - k * vin_ref
    if not headroom > 0:
        raise MeasureError(
            f"the no-load run regulated at {k:.4f} VIN, on or above the full-speed line "
            f"({v_nl / vin_ref:.4f} VIN)")
    slowed = no_load["frequency"]
    if not 0 < slowed < f_ref:
        raise MeasureError(
            f"the regulated ring ran at {slowed:.4g} Hz, not below full speed ({f_ref:.4g} Hz)")
    i_int = headroom * slowed / (r_out * f_ref)

    # draw less twice the output, at the slowed and the full-speed ring
    full_draw = (light["iin"] - 2 * light["iout"]) * 1e-9
    beta = (full_draw - draw) / (f_ref - slowed)
    i_0 = draw - beta * slowed
    if not beta > 0 or i_0 < 0:
        raise MeasureError(
            f"the draw does not fall with the ring ({draw * 1e9:.4g} nA at {slowed:.4g} Hz, "
            f"{full_draw * 1e9:.4g} nA at {f_ref:.4g} Hz)")
    point.update(v_nl=v_nl, i_int=i_int, i_0=i_0, beta=beta)
    return card(point, grid, frequencies)


def model_deck(osdi, card, body):
    """A deck that loads the compiled model, names its card 'card' and runs body."""
    values = " ".join(f"{name}={value:.6g}" for name, value in card.items())
    return "\n".join(["* Teadub model", ".control", f"pre_osdi {osdi}", ".endc",
                      f".model card teadub {values}", body.strip(), ".end", ""])


# the model at one operating point, VIN stiff
OPERATING_POINT = """vsupply vin 0 {vin}
nmodel vin vhigh 0 card
iload vhigh 0 {iload}
.control
set num_threads=1
op
let vhigh = v(vhigh)
let iin = -i(vsupply)
echo "vhigh = $&vhigh"
echo "iin = $&iin"
.endc"""
