"""Teadub model bench"""

import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from teadub import model, post  # noqa: E402
from teadub.rawfile import MeasureError  # noqa: E402

OSDI = ROOT / "build" / "model" / "teadub.osdi"
LEAVES = [f"ip/{cell}.spice" for cell in
          ("teadub_ring_lo", "teadub_speed", "teadub_ring_hi", "teadub_sc", "teadub_pgood", "teadub")]
RUNS_AT_ONCE = 3

lock = threading.Lock()


def report(message):
    with lock:
        print(message, file=sys.stderr, flush=True)


def simulate(folder, text):
    report(f"model: running {folder.name}")
    return model.simulate(folder, text)


def main():
    environment = {}
    for name in ("HEADER", "NETLIST", "DIR", "VDD", "ILOAD", "CORNER"):
        value = os.environ.get(f"SIGNOFF_{name}")
        if not value:
            raise MeasureError(f"SIGNOFF_{name} is not set")
        environment[name] = value
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI.relative_to(ROOT)} is missing: run make model")

    header = Path(environment["HEADER"]).read_text()
    netlist = environment["NETLIST"]
    work = Path(environment["DIR"])
    vdd = float(environment["VDD"])
    iload = float(environment["ILOAD"])
    doubler_bench = (ROOT / "tb" / "doubler.spice").read_text()
    ring_bench = (ROOT / "tb" / "ring_freq.spice").read_text()

    def doubler(name, load):
        text = model.deck(f"* model bench {name}", header, netlist, doubler_bench, ROOT,
                          LEAVES, {"vdd": vdd, "iload": load})
        simulate(work / name, text)
        return post.doubler_figures(work / name)

    def ring(vin):
        name = f"ring_{vin * 1000:.0f}"
        text = model.deck(f"* model bench {name}", header, netlist, ring_bench, ROOT,
                          LEAVES, {"vdd": vin})
        found = model.figures(simulate(work / name, text))
        if "frequency" not in found:
            raise MeasureError(f"{name} printed no frequency")
        if not found["frequency"] > 0 or not found.get("swing", 0) > 0.9:
            raise MeasureError(f"ring_lo stopped at VIN {vin} V (swing {found.get('swing')})")
        return found["frequency"]

    # whole IP with no load, at the compared load and with stiff supplies for the ring
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        open_circuit = pool.submit(doubler, "no_load", 0)
        compared = pool.submit(doubler, "compared", iload)
        rings = [pool.submit(ring, vin) for vin in model.GRID]

        # loads for the output resistance, scaled by the ring frequency
        unloaded = open_circuit.result()
        light_load, heavy_load = model.loads(unloaded["frequency"])
        light = pool.submit(doubler, "light", light_load)
        heavy = pool.submit(doubler, "heavy", heavy_load)
        compared, light, heavy = compared.result(), light.result(), heavy.result()
        frequencies = [future.result() for future in rings]

    for name, run in (("light", light), ("heavy", heavy), ("compared", compared)):
        if run["iout"] <= 0:
            raise MeasureError(f"the {name} run carried no load current")
    r_out = model.output_resistance(light["iout"] * 1e-9, light["vhigh"],
                                    heavy["iout"] * 1e-9, heavy["vhigh"])
    card = model.card(unloaded["vin"], unloaded["vhigh"], r_out, unloaded["iin"] * 1e-9,
                      model.GRID, frequencies)

    # the model at the compared load
    text = model.model_deck(OSDI, card, model.OPERATING_POINT.format(
        vin=compared["vin"], iload=compared["iout"] * 1e-9))
    found = model.figures(simulate(work / "model", text))
    if "vhigh" not in found or "iin" not in found:
        raise MeasureError("the model run printed no operating point")

    # extracted card, transistor points and the comparison
    figures = {
        "vin_ref": card["vin_ref"],
        "v_nl": card["v_nl"],
        "i_q": card["i_q"] * 1e9,
        "r_out": r_out * 1e-6,
        "frequency": unloaded["frequency"],
    }
    figures["f_ring"] = math.exp(np.interp(vdd, model.GRID, np.log(frequencies)))
    for vin, frequency in zip(model.GRID, frequencies):
        figures[model.grid_name(vin)] = frequency
    for name, run in (("light", light), ("compared", compared), ("heavy", heavy)):
        figures[f"load_{name}"] = run["iout"]
        figures[f"vhigh_{name}"] = run["vhigh"]
        figures[f"efficiency_{name}"] = run["efficiency"]
    figures["vhigh"] = found["vhigh"]
    figures["vhigh_transistor"] = compared["vhigh"]
    figures["vhigh_error"] = model.vhigh_error(found["vhigh"], compared["vhigh"])
    figures["efficiency"] = model.efficiency(compared["vin"], found["iin"], found["vhigh"],
                                             compared["iout"] * 1e-9)
    figures["efficiency_transistor"] = compared["efficiency"]
    for name, value in figures.items():
        print(f"{name} = {value + 0.0:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: model: {error}", file=sys.stderr)
        sys.exit(1)
