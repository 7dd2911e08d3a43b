"""Measurement tests on signals with known answers."""

import math

import numpy as np
import pytest

from teadub import measure
from teadub.rawfile import MeasureError, read


def test_rc_charge_t90(simulate):
    print("checks: t90 of an RC charge (tau 1 ms) equals tau ln 10")
    folder = simulate("rc_charge.spice")
    time, vectors = read(folder / "rc_charge.raw", ["v(out)"])
    final = vectors["v(out)"][-1]
    t90 = measure.settling_time(time, vectors["v(out)"], final, 1e-6)
    expected = 1e-3 * math.log(10)
    print(f"t90 = {t90 * 1e3:.4f} ms, expected {expected * 1e3:.4f} ms")
    assert t90 == pytest.approx(expected, rel=0.01)


def test_rc_charge_t90_is_not_t50():
    print("checks: a half-way crossing is not taken for t90")
    time = np.linspace(0, 10e-3, 10001)
    values = 1 - np.exp(-time / 1e-3)
    t90 = measure.settling_time(time, values, 1.0, 0.0)
    assert t90 == pytest.approx(1e-3 * math.log(10), rel=1e-3)
    assert t90 > 2 * 1e-3 * math.log(2)


def test_efficiency_known():
    print("checks: 0.58 V x 2 nA out over 0.3 V x 5 nA in gives 77.33 %")
    time = np.linspace(0, 1e-3, 2001)
    ripple = 1e-9 * np.sin(2 * np.pi * 1e4 * time)
    value = measure.efficiency(time, np.full_like(time, 0.58), np.full_like(time, 2e-9),
                               np.full_like(time, 0.3), 5e-9 + ripple, 0.0, 1e-3)
    print(f"efficiency = {value:.3f} %")
    assert value == pytest.approx(77.333, abs=0.05)


def test_efficiency_swapped_input_sign_fails():
    print("checks: an input current of the wrong sign is refused")
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasureError, match="sign"):
        measure.efficiency(time, np.full_like(time, 0.58), np.full_like(time, 2e-9),
                           np.full_like(time, 0.3), np.full_like(time, -5e-9), 0.0, 1e-3)


def test_efficiency_swapped_output_sign_fails():
    print("checks: a load current of the wrong sign is refused")
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasureError, match="sign"):
        measure.efficiency(time, np.full_like(time, 0.58), np.full_like(time, -2e-9),
                           np.full_like(time, 0.3), np.full_like(time, 5e-9), 0.0, 1e-3)


def _triangle(rise_at, fall_at, invert=False):
    time = np.linspace(0, 2.0, 40001)
    supply = 0.7 * np.where(time < 1.0, time, 2.0 - time)
    rising = time < 1.0
    asserted = np.where(rising, supply > rise_at, supply > fall_at)
    if invert:
        asserted = ~asserted
    return time, supply, np.where(asserted, supply, 0.0)


def test_thresholds_known():
    print("checks: rise 0.42 V and fall 0.39 V on a triangle, hysteresis 30 mV")
    rise, fall = measure.thresholds(*_triangle(0.42, 0.39))
    print(f"rise = {rise:.4f} V, fall = {fall:.4f} V")
    assert rise == pytest.approx(0.42, abs=1e-3)
    assert fall == pytest.approx(0.39, abs=1e-3)
    assert (rise - fall) * 1e3 == pytest.approx(30, abs=1)


def test_thresholds_swapped_edge_fails():
    print("checks: an output asserted on the wrong edge is refused")
    with pytest.raises(MeasureError):
        measure.thresholds(*_triangle(0.42, 0.39, invert=True))


def test_thresholds_falling_before_rising_fails():
    print("checks: a detector that trips at a higher level falling than rising is refused")
    time, supply, _ = _triangle(0.42, 0.39)
    rising = time < 1.0
    output = np.where(~rising & (supply > 0.3) & (supply < 0.5), supply, 0.0)
    with pytest.raises(MeasureError):
        measure.thresholds(time, supply, output)


def test_thresholds_never_asserted_fails():
    print("checks: a detector that never asserts is refused")
    time, supply, _ = _triangle(0.42, 0.39)
    with pytest.raises(MeasureError):
        measure.thresholds(time, supply, np.zeros_like(supply))


@pytest.mark.parametrize("values", [[1.61, 1.52, 1.70], [1.70, 1.52, 1.61]])
def test_worst_of_lower_bound(values):
    print(f"checks: the worst of {values} against a lower bound is 1.52")
    assert measure.worst(values, "min") == 1.52


@pytest.mark.parametrize("values", [[3.1, 4.7, 2.2], [2.2, 4.7, 3.1]])
def test_worst_of_upper_bound(values):
    print(f"checks: the worst of {values} against an upper bound is 4.7")
    assert measure.worst(values, "max") == 4.7


def test_worst_of_nothing_fails():
    print("checks: no results, or a NaN among them, is refused")
    with pytest.raises(MeasureError):
        measure.worst([], "min")
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")], "max")


@pytest.mark.parametrize("values", [[0.40, 0.48, 0.45], [0.45, 0.48, 0.40]])
def test_worst_in_window_upper_end(values):
    print(f"checks: of {values} in 0.34 to 0.50, 0.48 is nearest an end")
    assert measure.worst_in_window(values, 0.34, 0.50) == 0.48


@pytest.mark.parametrize("values", [[0.36, 0.47, 0.42], [0.42, 0.47, 0.36]])
def test_worst_in_window_lower_end(values):
    print(f"checks: of {values} in 0.34 to 0.50, 0.36 is nearest an end")
    assert measure.worst_in_window(values, 0.34, 0.50) == 0.36


def test_worst_in_window_refusals():
    print("checks: no results, a NaN or an empty window is refused")
    with pytest.raises(MeasureError):
        measure.worst_in_window([], 0.34, 0.50)
    with pytest.raises(MeasureError):
        measure.worst_in_window([0.4, float("nan")], 0.34, 0.50)
    with pytest.raises(ValueError):
        measure.worst_in_window([0.4], 0.50, 0.34)


def test_false_asserts_counted():
    print("checks: an output asserted at 0.2 V and again at 0.42 V counts once below 0.34 V")
    time = np.linspace(0, 1, 10001)
    supply = 0.6 * time
    output = np.where(((supply > 0.2) & (supply < 0.25)) | (supply > 0.42), supply, 0.0)
    assert measure.false_asserts(time, supply, output, 0.34) == 1
    clean = np.where(supply > 0.42, supply, 0.0)
    assert measure.false_asserts(time, supply, clean, 0.34) == 0


def test_whole_periods_need_two_edges():
    print("checks: a window with one rising edge holds no whole period")
    time = np.linspace(0, 1, 1001)
    phase = np.where(time > 0.5, 0.3, 0.0)
    with pytest.raises(MeasureError, match="no whole period"):
        measure.whole_periods(time, phase, 0.15)


def test_lowest_relative_known():
    print("checks: lowest plate level under VIN, from two sines of known dip")
    time = np.linspace(0, 1e-3, 2001)
    vin = np.full_like(time, 0.25)
    deep = 0.30 + 0.15 * np.sin(2 * np.pi * 2e3 * time)   # dips 0.10 V under VIN
    shallow = 0.30 + 0.06 * np.sin(2 * np.pi * 2e3 * time)  # stays above VIN
    for plates in ([deep, shallow], [shallow, deep]):
        low = measure.lowest_relative(time, plates, vin, 0, 1e-3)
        print(f"lowest = {low:.4f} V, expected -0.1000 V")
        assert low == pytest.approx(-0.10, abs=1e-3)
    above = measure.lowest_relative(time, [shallow], vin, 0, 1e-3)
    assert above == pytest.approx(-0.01, abs=1e-3)


def test_lowest_relative_follows_the_reference():
    print("checks: the level is taken against VIN sample by sample, not its mean")
    time = np.linspace(0, 1e-3, 1001)
    vin = 0.25 + 0.05 * (time > 0.5e-3)
    plate = np.full_like(time, 0.28)
    low = measure.lowest_relative(time, [plate], vin, 0, 1e-3)
    assert low == pytest.approx(-0.02, abs=1e-6)


def test_lowest_relative_empty_or_garbled_fails():
    print("checks: no plates, an empty window or a NaN sample fails")
    time = np.linspace(0, 1e-3, 11)
    vin = np.full_like(time, 0.25)
    with pytest.raises(MeasureError):
        measure.lowest_relative(time, [], vin, 0, 1e-3)
    with pytest.raises(MeasureError):
        measure.lowest_relative(time, [vin + 0.1], vin, 2e-3, 3e-3)
    bad = vin + 0.1
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        measure.lowest_relative(time, [bad], vin, 0, 1e-3)


def _ringing(periods=40, decay=0.625, cycle=10, size=0.08, ripple=0.0):
    """Damped cosine about 0.56 V on a 100 us ring, with an optional five-tooth ripple."""
    time = np.linspace(0, periods * 1e-4, periods * 400 + 1)
    response = 0.56 + size * np.exp(-time / (decay * 1e-3)) * np.cos(2 * np.pi * time / (cycle * 1e-4))
    if ripple:
        response = response + ripple * (time / 2e-5 - np.floor(time / 2e-5) - 0.5)
    edges = np.arange(periods + 1) * 1e-4
    return time, response, edges


def test_period_averages_known():
    print("checks: a sine of one period averages to its offset, a ramp to its midpoints")
    time = np.linspace(0, 3e-4, 3001)
    edges = np.array([0, 1e-4, 2e-4, 3e-4])
    sine = 0.5 + 0.1 * np.sin(2 * np.pi * time / 1e-4)
    assert measure.period_averages(time, sine, edges) == pytest.approx([0.5] * 3, abs=1e-6)
    ramp = time / 1e-4
    assert measure.period_averages(time, ramp, edges) == pytest.approx([0.5, 1.5, 2.5], abs=1e-6)
    with pytest.raises(MeasureError):
        measure.period_averages(time, ramp, edges[:1])


def test_overshoots_damped_known():
    print("checks: 80 mV ringing with extremes 37, 17, 7.5 and 3.4 mV gives 3 overshoots beyond 5 mV")
    time, response, edges = _ringing()
    averages = measure.period_averages(time, response, edges)
    assert measure.overshoots(averages, 0.56, 5e-3, 0.64) == 3
    assert measure.overshoots(averages, 0.56, 10e-3, 0.64) == 2


def test_overshoots_monotone_none():
    print("checks: an exponential approach has no overshoot")
    time = np.linspace(0, 4e-3, 16001)
    response = 0.56 + 0.08 * np.exp(-time / 0.5e-3)
    averages = measure.period_averages(time, response, np.arange(41) * 1e-4)
    assert measure.overshoots(averages, 0.56, 5e-3, 0.64) == 0


def test_overshoots_either_direction():
    print("checks: the mirrored response, rising from below, counts the same")
    time, response, edges = _ringing()
    mirrored = 2 * 0.56 - response
    averages = measure.period_averages(time, mirrored, edges)
    assert measure.overshoots(averages, 0.56, 5e-3, 0.48) == 3


def test_overshoots_ripple_does_not_count():
    print("checks: 25 mV of ripple, five teeth a period, adds no overshoot")
    time = np.linspace(0, 4e-3, 16001)
    response = 0.56 + 0.08 * np.exp(-time / 0.5e-3)
    response = response + 0.025 * (time / 2e-5 - np.floor(time / 2e-5) - 0.5)
    averages = measure.period_averages(time, response, np.arange(41) * 1e-4)
    assert measure.overshoots(averages, 0.56, 5e-3, 0.64) == 0
    time, response, edges = _ringing(ripple=0.025)
    averages = measure.period_averages(time, response, edges)
    assert measure.overshoots(averages, 0.56, 5e-3, 0.64) == 3


def test_overshoots_approach_is_not_one():
    print("checks: a slow approach that leaves the band twice on its own side counts 0")
    averages = np.array([0.62, 0.60, 0.563, 0.57, 0.566, 0.5601, 0.5600, 0.5599, 0.5600])
    assert measure.overshoots(averages, 0.56, 5e-3, 0.64) == 0
    assert len(measure.excursions(averages, 0.56, 5e-3)) == 2


def test_settling_periods_known():
    print("checks: an 80 mV exponential with tau 0.5 ms is within 5 mV from the 15th period on")
    time = np.linspace(0, 4e-3, 16001)
    response = 0.56 + 0.08 * np.exp(-(time + 5.5e-6) / 0.5e-3)
    averages = measure.period_averages(time, response, np.arange(41) * 1e-4)
    assert measure.settling_periods(averages, 0.56, 5e-3) == 15
    assert measure.settling_periods(np.full(5, 0.56), 0.56, 5e-3) == 1


def test_settling_periods_never_fails():
    print("checks: a series that ends outside the band has not settled")
    with pytest.raises(MeasureError):
        measure.settling_periods(np.array([0.60, 0.58, 0.56, 0.57]), 0.56, 5e-3)
    with pytest.raises(MeasureError):
        measure.settling_periods(np.array([]), 0.56, 5e-3)


def test_settled_value_known_and_refused():
    print("checks: the tail mean is the settled value, and a drifting tail is refused")
    averages = np.array([0.60, 0.58, 0.561, 0.559, 0.560, 0.561, 0.559])
    assert measure.settled_value(averages, 5e-3) == pytest.approx(0.560, abs=1e-6)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settled_value(np.array([0.60, 0.59, 0.58, 0.57, 0.56]), 5e-3)
    with pytest.raises(MeasureError):
        measure.settled_value(averages[:3], 5e-3)
