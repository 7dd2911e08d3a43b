"""Teadub model bench"""

import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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
        run = post.doubler_figures(work / name)
        run["nw"] = model.well_level(work / name)
        report(f"model: {name} at {run['iout']:.4g} nA, VHIGH {run['vhigh']:.4f} V, "
               f"NW {run['nw']:.3f} V, {run['frequency']:.4g} Hz")
        return run

    def ring(vin):
        name = f"ring_{vin * 1000:.0f}"
        text = model.deck(f"* model bench {name}", header, netlist, ring_bench, ROOT,
                          LEAVES, {"vdd": vin})
        found = model.figures(simulate(work / name, text))
        for figure in ("frequency", "swing", "nw"):
            if figure not in found:
                raise MeasureError(f"{name} printed no {figure}")
        if not found["frequency"] > 0 or not found["swing"] > 0.9:
            raise MeasureError(f"ring_lo stopped at VIN {vin} V (swing {found['swing']})")
        if model.regulates(found["nw"]):
            raise MeasureError(f"ring_lo was slowed at VIN {vin} V (NW {found['nw']:.3f} V)")
        return found["frequency"]

    def light_try(load, attempt):
        name = "light" if attempt == 1 else f"light_{attempt}"
        report(f"model: light try {attempt} of {model.LIGHT_TRIES} at {load * 1e9:.4g} nA")
        run = doubler(name, load)
        report(f"model: {name} answers {model.light_answer(run, unloaded['ratio'])} "
               f"(k VIN {unloaded['ratio'] * run['vin']:.4f} V)")
        return run

    # whole IP with no load, at the compared load and with VHIGH held for the ring
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        open_circuit = pool.submit(doubler, "no_load", 0)
        compared = pool.submit(doubler, "compared", iload)
        rings = [pool.submit(ring, vin) for vin in model.GRID]

        # full-speed loads for the output resistance
        unloaded = open_circuit.result()
        if model.regulates(unloaded["nw"]):
            frequencies = [future.result() for future in rings]
            first_load, first_heavy = model.regulated_loads(
                unloaded["ratio"], unloaded["vin"],
                model.ring_frequency(vdd, model.GRID, frequencies))

            # Start the heavy run beside the first light try, which is accepted
            # at tt, so that the search costs no time there.
            heavy = pool.submit(doubler, "heavy", first_heavy)
            light_load, light = model.search_light(
                first_load, unloaded["ratio"],
                lambda load, attempt: pool.submit(light_try, load, attempt).result())
            if light_load != first_load:
                heavy = pool.submit(doubler, "heavy_searched",
                                    model.REGULATED_HEAVY_FACTOR * light_load)
        else:
            light_load, heavy_load = model.loads(unloaded["frequency"])
            light = pool.submit(doubler, "light", light_load)
            heavy = pool.submit(doubler, "heavy", heavy_load)
            light = light.result()
        compared, heavy = compared.result(), heavy.result()
        frequencies = [future.result() for future in rings]

    if compared["iout"] <= 0:
        raise MeasureError("the compared run carried no load current")
    card = model.extract(unloaded, light, heavy, model.GRID, frequencies)
    regulated = model.regulates(unloaded["nw"])
    report(f"model: the no-load run {'regulated' if regulated else 'ran at full speed'}")

    # the model at the compared load
    text = model.model_deck(OSDI, card, model.OPERATING_POINT.format(
        vin=compared["vin"], iload=compared["iout"] * 1e-9))
    found = model.figures(simulate(work / "model", text))
    if "vhigh" not in found or "iin" not in found:
        raise MeasureError("the model run printed no operating point")

    # extracted card, transistor points and the comparison
    figures = {name: card[name] / scale for name, scale in model.PRINTED.items()}
    figures["regulated"] = 1.0 if regulated else 0.0
    figures["frequency"] = unloaded["frequency"]
    figures["f_ring"] = model.ring_frequency(vdd, model.GRID, frequencies)
    for vin, frequency in zip(model.GRID, frequencies):
        figures[model.grid_name(vin)] = frequency
    figures["nw_no_load"] = unloaded["nw"]
    for name, run in (("light", light), ("compared", compared), ("heavy", heavy)):
        figures[f"load_{name}"] = run["iout"]
        figures[f"vhigh_{name}"] = run["vhigh"]
        figures[f"efficiency_{name}"] = run["efficiency"]
        figures[f"nw_{name}"] = run["nw"]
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
