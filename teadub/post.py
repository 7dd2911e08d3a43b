"""Bench post-processing: reads a run's raw file and prints its figures."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .rawfile import MeasureError, read

VIN_TOLERANCE = 2e-3
PG_FLOOR = 0.34


def _emit(name, value):
    # a count or figure of exactly zero prints as 0, never -0
    print(f"{name} = {value + 0.0:.6g}")


def doubler_figures(folder):
    """Figures of one doubler run, from its raw file."""
    plates = [f"v(xdut.t{k})" for k in range(1, 6)]
    names = ["v(vin)", "v(vhigh)", "i(vsense)", "i(vload)", "v(xdut.a1)", "v(hold)", "v(target)"]
    time, vec = read(folder / "doubler.raw", names + plates)
    phase, target = vec["v(xdut.a1)"], vec["v(target)"]

    # hold window in whole ring periods
    held = np.nonzero(vec["v(hold)"] > 0.5)[0]
    if len(held) == 0:
        raise MeasureError("the run never reached its hold window")
    start, stop, periods = measure.whole_periods(
        time, phase, 0.5 * target[-1], start=time[held[0]])

    vin = measure.average(time, vec["v(vin)"], start, stop)
    if abs(vin - target[-1]) > VIN_TOLERANCE:
        raise MeasureError(
            f"VIN averages {vin:.4f} V in the hold window, more than "
            f"{VIN_TOLERANCE * 1e3:.0f} mV from its target {target[-1]:.4f} V")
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
    }


def doubler(folder):
    for name, value in doubler_figures(folder).items():
        if name != "iout":
            _emit(name, value)


def startup(folder):
    plates = [f"v(xdut.t{k})" for k in range(1, 6)]
    names = ["v(vin)", "v(vhigh)", "v(pg)", "v(xdut.a1)", "v(target)"] + plates
    time, vec = read(folder / "startup.raw", names)
    vhigh, pg = vec["v(vhigh)"], vec["v(pg)"]

    # final value from a settled tail
    edges = measure.crossings(time, vec["v(xdut.a1)"], 0.5 * vec["v(target)"][-1], "rise")
    if not measure.settled(time, vhigh, edges):
        raise MeasureError(f"VHIGH has not settled after {max(len(edges) - 1, 0)} periods")
    final = measure.average(time, vhigh, edges[-11], edges[-1])
    t90 = measure.settling_time(time, vhigh, final, 0.0)

    # detector during the ramp
    false_count = measure.false_asserts(time, vhigh, pg, PG_FLOOR)
    asserted = measure.crossings(time, pg - 0.5 * vhigh, 0.0, "rise")

    swing = measure.swing_ratio(time, [vec[name] for name in plates],
                                vec["v(vin)"], vhigh, edges[-2], edges[-1])

    _emit("t90", t90 * 1e3)
    _emit("vhigh_final", final)
    _emit("pg_false", false_count)
    if len(asserted):
        _emit("pg_rise", float(np.interp(asserted[0], time, vhigh)))
    else:
        print("note: PG never asserted during start-up")
    _emit("top_swing", swing)
    _emit("periods", len(edges) - 1)


def pgood(folder):
    time, vec = read(folder / "pgood.raw", ["v(vhigh)", "v(pg)"])
    rise, fall = measure.thresholds(time, vec["v(vhigh)"], vec["v(pg)"])
    _emit("rise", rise)
    _emit("fall", fall)
    _emit("hysteresis", (rise - fall) * 1e3)


BENCHES = {"doubler": doubler, "startup": startup, "pgood": pgood}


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
