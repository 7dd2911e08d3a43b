"""Bench post-processing: reads a run's raw file and prints its figures."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, model
from .rawfile import MeasureError, read

VIN_TOLERANCE = 2e-3
PG_FLOOR = 0.34

# Period averages of VHIGH within STEP_BAND of a settled value count as
# settled, and the last STEP_TAIL periods of each load give its value.
STEP_BAND = 5e-3
STEP_TAIL = 5

# NW under this level runs ring_lo near full speed again after a step to heavy
NW_FAST = 0.35


def _emit(name, value):
    # a count or figure of exactly zero prints as 0, never -0
    print(f"{name} = {value + 0.0:.6g}")


def _on_target(vin, target, where):
    if abs(vin - target) > VIN_TOLERANCE:
        raise MeasureError(
            f"VIN averages {vin:.4f} V {where}, more than "
            f"{VIN_TOLERANCE * 1e3:.0f} mV from its target {target:.4f} V")


def doubler_figures(folder):
    """Figures of one doubler run, from its raw file."""
    plates = [f"v(xdut.t{k})" for k in range(1, 6)]
    names = ["v(vin)", "v(vhigh)", "i(vsense)", "i(vload)", "v(xdut.a1)", "v(hold)", "v(target)",
             "v(xdut.nw)"]
    time, vec = read(folder / "doubler.raw", names + plates)
    target = vec["v(target)"]

    # hold window in whole ring periods
    start, stop, periods = model.hold_window(time, vec, "doubler.raw")
    vin = measure.average(time, vec["v(vin)"], start, stop)
    _on_target(vin, target[-1], "in the hold window")
    vhigh = measure.average(time, vec["v(vhigh)"], start, stop)
    window = (time >= start) & (time <= stop)
    iin = measure.average(time, vec["i(vsense)"], start, stop)
    iout = measure.average(time, vec["i(vload)"], start, stop)
    if iout > 1e-13:
        efficiency = measure.efficiency(time, vec["v(vhigh)"], vec["i(vload)"],
                                        vec["v(vin)"], vec["i(vsense)"], start, stop)
    else:
        efficiency = 0.0

    return {
        "vhigh": vhigh,
        "vhigh_trough": float(np.min(vec["v(vhigh)"][window])),
        "ratio": vhigh / vin,
        # lowest top-plate level relative to VIN: below zero, a plate fell under VIN
        "plate_low": measure.lowest_relative(
            time, [vec[p] for p in plates], vec["v(vin)"], start, stop),
        "iin": iin * 1e9,
        "iout": iout * 1e9,
        "efficiency": efficiency,
        "frequency": periods / (stop - start),
        "vin": vin,
        "periods": periods,
        "nw": measure.average(time, vec["v(xdut.nw)"], start, stop),
        "nw_span": float(np.ptp(vec["v(xdut.nw)"][window])),
        "ripple": float(np.ptp(vec["v(vhigh)"][window])),
    }


def doubler(folder):
    for name, value in doubler_figures(folder).items():
        if name != "iout":
            _emit(name, value)


def startup(folder):
    plates = [f"v(xdut.t{k})" for k in range(1, 6)]
    names = ["v(vin)", "v(vhigh)", "v(pg)", "v(xdut.a1)", "v(target)", "v(xdut.nw)"] + plates
    time, vec = read(folder / "startup.raw", names)
    vhigh, pg, nw = vec["v(vhigh)"], vec["v(pg)"], vec["v(xdut.nw)"]

    # the regulated point: the hold at VIN's target that found the photocurrent
    held, target = model.hold_averages(folder, "reference.raw",
                                       ["v(vin)", "v(vhigh)", "v(xdut.nw)"])
    _on_target(held["v(vin)"], target, "in the reference hold")
    regulated = held["v(vhigh)"]

    # where the start-up itself settles
    edges = measure.crossings(time, vec["v(xdut.a1)"], 0.5 * vec["v(target)"][-1], "rise")
    if not measure.settled(time, vhigh, edges):
        raise MeasureError(f"VHIGH has not settled after {max(len(edges) - 1, 0)} periods")
    final = measure.average(time, vhigh, edges[-11], edges[-1])
    vin_final = measure.average(time, vec["v(vin)"], edges[-11], edges[-1])
    if vin_final <= 0:
        raise MeasureError(f"VIN averages {vin_final:.4f} V over the last ten periods")

    # Time to 90% of the regulated VHIGH. A run that has settled under it
    # never gets there, so its start-up time is infinite.
    try:
        t90 = measure.settling_time(time, vhigh, regulated, 0.0)
    except MeasureError:
        if final >= 0.9 * regulated:
            raise
        print(f"note: VHIGH settles at {final:.4f} V with VIN at {vin_final:.4f} V, under 90% "
              f"of the regulated {regulated:.4f} V")
        t90 = math.inf

    # NW before VHIGH first reaches 90% of where the run settles, and once settled
    nw_early = float(np.max(nw[time <= measure.settling_time(time, vhigh, final, 0.0)]))
    nw_final = measure.average(time, nw, edges[-11], edges[-1])
    nw_reference = held["v(xdut.nw)"]

    # detector during the ramp
    false_count = measure.false_asserts(time, vhigh, pg, PG_FLOOR)
    asserted = measure.crossings(time, pg - 0.5 * vhigh, 0.0, "rise")

    swing = measure.swing_ratio(time, [vec[name] for name in plates],
                                vec["v(vin)"], vhigh, edges[-2], edges[-1])

    _emit("t90", t90 * 1e3)
    _emit("vhigh_final", final)
    _emit("vhigh_regulated", regulated)
    _emit("vin_final", vin_final)
    _emit("pg_false", false_count)
    if len(asserted):
        _emit("pg_rise", float(np.interp(asserted[0], time, vhigh)))
    else:
        print("note: PG never asserted during start-up")
    _emit("top_swing", swing)
    _emit("ratio_final", final / vin_final)
    _emit("nw_early", nw_early)
    _emit("nw_final", nw_final)
    _emit("nw_reference", nw_reference)
    _emit("nw_match", abs(nw_final - nw_reference))
    _emit("periods", len(edges) - 1)


def _times(values):
    return ", ".join(f"{value * 1e3:.3f} ms" for value in values) or "no time"


def _segment(time, edges, start, stop, name):
    inside = edges[(edges > start) & (edges < stop)]
    if len(inside) < STEP_TAIL + 1:
        raise MeasureError(
            f"the {name} load holds {max(len(inside) - 1, 0)} whole periods, "
            f"fewer than the {STEP_TAIL} of its tail")
    return inside


def step_figures(folder):
    """Figures of one load-step run, from its raw file."""
    names = ["v(vin)", "v(vhigh)", "v(xdut.a1)", "v(target)", "v(hold)", "v(heavy)", "v(xdut.nw)"]
    time, vec = read(folder / "step.raw", names)
    vin, vhigh, target = vec["v(vin)"], vec["v(vhigh)"], vec["v(target)"][-1]

    # load steps: heavy, light, heavy, light
    to_heavy = measure.crossings(time, vec["v(heavy)"], 0.5, "rise")
    to_light = measure.crossings(time, vec["v(heavy)"], 0.5, "fall")
    if len(to_heavy) != 1 or len(to_light) != 2 or not to_light[0] < to_heavy[0] < to_light[1]:
        raise MeasureError(
            f"the load steps to heavy at {_times(to_heavy)} and to light at {_times(to_light)}, "
            "where it must go heavy, light, heavy, light")
    edges = measure.crossings(time, vec["v(xdut.a1)"], 0.5 * target, "rise")

    # held photocurrent sets VIN at the heavy load
    held = np.nonzero(vec["v(hold)"] > 0.5)[0]
    if len(held) == 0:
        raise MeasureError("the run never reached its hold")
    after_hold = edges[(edges >= time[held[0]]) & (edges < to_light[0])][1:]
    if len(after_hold) < 2:
        raise MeasureError("no whole period at the held photocurrent before the first step")
    vin_held = measure.average(time, vin, after_hold[0], after_hold[-1])
    _on_target(vin_held, target, "at the held photocurrent")

    # period averages of each load and its settled tail
    first = _segment(time, edges, to_light[0], to_heavy[0], "first light")
    heavy = _segment(time, edges, to_heavy[0], to_light[1], "heavy")
    last = _segment(time, edges, to_light[1], time[-1], "last light")
    series = [measure.period_averages(time, vhigh, part) for part in (first, heavy, last)]
    levels = [measure.settled_value(averages, STEP_BAND, STEP_TAIL) for averages in series]
    vin_levels = [measure.average(time, vin, part[-STEP_TAIL - 1], part[-1])
                  for part in (first, heavy, last)]

    # response to each step
    up = measure.overshoots(series[1], levels[1], STEP_BAND, levels[0])
    down = measure.overshoots(series[2], levels[2], STEP_BAND, levels[1])
    after_step = time >= to_heavy[0]
    under_heavy = after_step & (time <= to_light[1])
    if np.any(vin[after_step] <= 0):
        raise MeasureError("VIN reaches 0 V after the step")
    delay = speedup_delay(time, vec["v(xdut.nw)"], to_heavy[0], to_light[1])

    return {
        "trough": float(np.min(vhigh[under_heavy])),
        "overshoots": measure.worst([up, down], "max"),
        "overshoots_to_heavy": up,
        "overshoots_to_light": down,
        "ratio_min": float(np.min(vhigh[after_step] / vin[after_step])),
        "settle_periods": measure.settling_periods(series[1], levels[1], STEP_BAND),
        "settle_light_periods": measure.settling_periods(series[2], levels[2], STEP_BAND),
        "speedup_delay": delay * 1e3,
        "vin_light_before": vin_levels[0],
        "vin_heavy": vin_levels[1],
        "vin_light_after": vin_levels[2],
        "vhigh_heavy": levels[1],
        "vhigh_light": levels[2],
    }


def speedup_delay(time, nw, step, stop):
    """Time from the step to heavy until NW first falls under NW_FAST, 0 if it is already under."""
    if np.interp(step, time, nw) < NW_FAST:
        return 0.0
    falls = measure.crossings(time, nw, NW_FAST, "fall")
    falls = falls[(falls > step) & (falls < stop)]
    if len(falls) == 0:
        raise MeasureError(f"NW stays above {NW_FAST} V through the heavy load")
    return float(falls[0] - step)


def step(folder):
    for name, value in step_figures(folder).items():
        _emit(name, value)


def pgood(folder):
    time, vec = read(folder / "pgood.raw", ["v(vhigh)", "v(pg)"])
    rise, fall = measure.thresholds(time, vec["v(vhigh)"], vec["v(pg)"])
    _emit("rise", rise)
    _emit("fall", fall)
    _emit("hysteresis", (rise - fall) * 1e3)


BENCHES = {"doubler": doubler, "startup": startup, "step": step, "pgood": pgood}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python -m teadub.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](Path(folder))
    except MeasureError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
