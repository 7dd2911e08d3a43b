"""Waveform measurements"""

import math

import numpy as np
from scipy.integrate import trapezoid

from .rawfile import MeasureError


def crossings(time, values, level, edge):
    """Times at which values cross level on a rising or falling edge."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    above = values >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def whole_periods(time, phase, level, start=None, stop=None):
    """First and last rising crossing of a ring phase in a window, and the periods between."""
    edges = crossings(time, phase, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 2:
        raise MeasureError(
            f"the window holds no whole period ({len(edges)} rising edges of the ring phase)")
    return edges[0], edges[-1], len(edges) - 1


def average(time, values, start, stop):
    """Time average of values from start to stop, by the trapezoid rule."""
    if not stop > start:
        raise MeasureError(f"empty averaging window {start} to {stop}")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, values)
    return float(trapezoid(samples, grid) / (stop - start))


def efficiency(time, v_out, i_out, v_in, i_in, start, stop):
    """Power efficiency in percent: output power over the power into the input pin."""
    power_out = average(time, v_out * i_out, start, stop)
    power_in = average(time, v_in * i_in, start, stop)
    if power_in <= 0:
        raise MeasureError(
            f"input power {power_in:.3e} W is not positive; the input current's sign is wrong")
    if power_out < 0:
        raise MeasureError(
            f"output power {power_out:.3e} W is negative; the load current's sign is wrong")
    return 100.0 * power_out / power_in


def settled(time, values, edges, count=10, tolerance=0.002):
    """True if the averages over the last two groups of count periods agree within tolerance."""
    if len(edges) < 2 * count + 1:
        return False
    last = average(time, values, edges[-count - 1], edges[-1])
    before = average(time, values, edges[-2 * count - 1], edges[-count - 1])
    return abs(last - before) <= tolerance * abs(last)


def settling_time(time, values, final, begin, fraction=0.9):
    """Time from begin to the first rising crossing of fraction times the final value."""
    if final <= 0:
        raise MeasureError(f"final value {final} is not positive")
    window = time >= begin
    later = crossings(time[window], values[window], fraction * final, "rise")
    if len(later) == 0:
        raise MeasureError(f"never reaches {fraction:.0%} of the final value {final:.4f}")
    return float(later[0] - begin)


def thresholds(time, supply, output):
    """Rising and falling supply thresholds of a detector whose output follows its supply.

    The output is asserted above half the supply. The supply is one triangle, so
    the rising threshold must lie before its peak and the falling one after it.
    The peak splits the ramps, because the detector's own edge current can dip
    the supply through its source resistance and upset the local slope.
    """
    ratio = output - 0.5 * supply
    peak = time[int(np.argmax(supply))]
    rises = crossings(time, ratio, 0.0, "rise")
    falls = crossings(time, ratio, 0.0, "fall")
    if len(rises) == 0 or len(falls) == 0:
        raise MeasureError(
            f"the output has {len(rises)} rising and {len(falls)} falling edges; it needs both")
    rise_time, fall_time = rises[0], falls[-1]
    if rise_time >= peak:
        raise MeasureError("the output rises while the supply falls")
    if fall_time <= peak:
        raise MeasureError("the output falls while the supply rises")
    rise = float(np.interp(rise_time, time, supply))
    fall = float(np.interp(fall_time, time, supply))
    return rise, fall


def false_asserts(time, supply, output, floor):
    """Count the times the output is asserted while the supply is below floor."""
    asserted = output > 0.5 * supply
    starts = np.nonzero(~asserted[:-1] & asserted[1:])[0] + 1
    if asserted[0]:
        starts = np.concatenate(([0], starts))
    return int(np.count_nonzero(supply[starts] < floor))


def swing_ratio(time, plates, low, high, start, stop):
    """Smallest peak-to-peak swing of the plates over the mean of high - low."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("the swing window holds no samples")
    span = average(time, high - low, start, stop)
    if span <= 0:
        raise MeasureError(f"high sits {span:.4f} V below low")
    swings = [np.ptp(plate[window]) for plate in plates]
    return float(min(swings) / span)


def lowest_relative(time, plates, reference, start, stop):
    """Lowest level of any plate minus the reference, sample by sample, in [start, stop]."""
    if not plates:
        raise MeasureError("no plates to measure")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("the plate window holds no samples")
    lows = [np.min(plate[window] - reference[window]) for plate in plates]
    if any(np.isnan(low) for low in lows):
        raise MeasureError("a plate holds no number in its window")
    return float(min(lows))


def worst(values, bound):
    """Worst of several corner results against a lower ('min') or upper ('max') bound."""
    if bound not in ("min", "max"):
        raise ValueError(f"bound must be min or max, not {bound}")
    results = [float(value) for value in values]
    if not results or any(math.isnan(value) for value in results):
        raise MeasureError(f"no usable results among {values}")
    return min(results) if bound == "min" else max(results)


def worst_in_window(values, low, high):
    """The result with the least margin to either end of a window from low to high."""
    results = [float(value) for value in values]
    if not results or any(math.isnan(value) for value in results):
        raise MeasureError(f"no usable results among {values}")
    if not high > low:
        raise ValueError(f"the window {low} to {high} is empty")
    return min(results, key=lambda value: min(value - low, high - value))


def period_averages(time, values, edges):
    """Average of values over each whole period between consecutive edges."""
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} period edges hold no whole period")
    return np.array([average(time, values, start, stop)
                     for start, stop in zip(edges[:-1], edges[1:])])


def settled_value(averages, band, count=5):
    """Mean of the last count period averages, each of which must lie within band of it."""
    if len(averages) < count:
        raise MeasureError(f"{len(averages)} whole periods, fewer than the {count} of the tail")
    tail = np.asarray(averages[-count:], dtype=float)
    value = float(np.mean(tail))
    spread = float(np.max(np.abs(tail - value)))
    if spread > band:
        raise MeasureError(
            f"not settled: the last {count} period averages stray {spread * 1e3:.1f} mV "
            f"from their mean {value:.4f} V, more than {band * 1e3:.1f} mV")
    return value


def excursions(averages, settled, band):
    """Runs of period averages beyond settled +- band, as (first index, side) pairs."""
    deviation = np.asarray(averages, dtype=float) - settled
    sides = np.where(deviation > band, 1, np.where(deviation < -band, -1, 0))
    runs = []
    previous = 0
    for index, side in enumerate(sides):
        if side != 0 and side != previous:
            runs.append((index, int(side)))
        previous = side
    return runs


def overshoots(averages, settled, band, before):
    """Count the excursions of a step response past its settled value.

    The series is of period averages, so ripple within a period never counts.
    The approach from the value before the step is no overshoot: only the
    excursions beyond the band that begin once the series has reached the
    settled value count, each once, on either side.
    """
    deviation = np.asarray(averages, dtype=float) - settled
    start_side = 1.0 if before > settled else -1.0
    reached = np.nonzero(deviation * start_side <= 0)[0]
    if len(reached) == 0:
        return 0
    return sum(1 for index, _ in excursions(averages, settled, band) if index >= reached[0])


def settling_periods(averages, settled, band):
    """Whole periods until the period averages come within band of settled for good."""
    averages = np.asarray(averages, dtype=float)
    outside = np.nonzero(np.abs(averages - settled) > band)[0]
    if len(averages) == 0 or (len(outside) and outside[-1] == len(averages) - 1):
        raise MeasureError(f"never within {band * 1e3:.1f} mV of {settled:.4f} V")
    return int(outside[-1]) + 2 if len(outside) else 1
