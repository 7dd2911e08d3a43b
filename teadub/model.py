"""Averaged-model extraction"""

import re
import subprocess

from .rawfile import MeasureError

# VINs at which ring_lo's frequency on sc is taken, an even grid
GRID = (0.25, 0.30, 0.35, 0.40)

# The output-resistance loads carry a fixed charge per ring period, so they
# droop VHIGH by about the same share at every corner (about 15 mV and 60 mV
# on 20 pF of flying capacitors). A cap keeps them inside the load range where
# the ring runs fast and the droop is small anyway.
LIGHT_CHARGE = 0.3e-12
LIGHT_CAP = 1e-9
HEAVY_FACTOR = 4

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


def card(vin_ref, v_nl, r_out, i_q, grid, frequencies):
    """Model parameters, in the model's own names."""
    if len(grid) != 4 or len(frequencies) != 4:
        raise MeasureError("the ring-frequency grid needs four points")
    steps = [round(b - a, 6) for a, b in zip(grid, grid[1:])]
    if len(set(steps)) != 1 or steps[0] <= 0:
        raise MeasureError(f"the ring-frequency grid is not even: {grid}")
    if min(frequencies) <= 0:
        raise MeasureError(f"the ring stopped at a grid point: {frequencies}")
    values = {"vin_ref": vin_ref, "v_nl": v_nl, "r_out": r_out, "i_q": i_q,
              "vin_first": grid[0], "vin_step": steps[0]}
    for index, frequency in enumerate(frequencies, 1):
        values[f"f_ring{index}"] = frequency
    return values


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
