# ============================================================================
# test_measure.py   known-answer tests of the measurement code
# ============================================================================

import math

import pytest

import measure
from measure import MeasureError

# ----------------------------------------------------------------------------
# Box method
# ----------------------------------------------------------------------------
TEMPERATURES = [-20.0, 11.25, 42.5, 73.75, 105.0]


def test_box_of_a_straight_line():
    slope_ppm = 50.0
    values = [0.5 * (1 + slope_ppm * 1e-6 * (t - 27.0)) for t in TEMPERATURES]
    average = sum(values) / len(values)
    expected = 0.5 * slope_ppm * 1e-6 * 125.0 / (average * 125.0) * 1e6
    assert measure.box_tc_ppm(TEMPERATURES, values) == pytest.approx(expected, rel=1e-9)
    assert measure.box_tc_ppm(TEMPERATURES, values) == pytest.approx(49.96, abs=0.01)


def test_box_of_a_parabola_ignores_its_sign():
    curvature = 2e-7
    bowed = [0.5 - curvature * (t - 42.5) ** 2 for t in TEMPERATURES]
    mirrored = [1.0 - value for value in bowed]
    spread = curvature * 62.5 ** 2
    expected = spread / (sum(bowed) / 5 * 125.0) * 1e6
    assert measure.box_tc_ppm(TEMPERATURES, bowed) == pytest.approx(expected, rel=1e-9)
    assert measure.box_tc_ppm(TEMPERATURES, mirrored) == pytest.approx(spread / (sum(mirrored) / 5 * 125.0) * 1e6, rel=1e-9)


def test_best_code_picks_the_flattest_curve():
    curves = {code: (TEMPERATURES, [0.5 * (1 + (code - 40) * 4e-6 * (t - 42.5)) for t in TEMPERATURES]) for code in range(64)}
    code, coefficient = measure.best_code(curves)
    assert code == 40
    assert coefficient == pytest.approx(0.0, abs=1e-9)
    curves.pop(40)
    code, coefficient = measure.best_code(curves)
    assert code == 39
    assert coefficient == pytest.approx(4.0, rel=1e-3)


def test_box_rejects_a_single_temperature():
    with pytest.raises(MeasureError):
        measure.box_tc_ppm([27.0], [0.5])
    with pytest.raises(MeasureError):
        measure.best_code({})


# ----------------------------------------------------------------------------
# Ripple and mean
# ----------------------------------------------------------------------------
def square(amplitude, level=0.5, period=5e-6, periods=4, high_first=True, points=100):
    times, values = [], []
    for index in range(periods * 2):
        high = (index % 2 == 0) == high_first
        for step in range(points):
            times.append((index + step / points) * period / 2)
            values.append(level + (amplitude if high else -amplitude))
    return times, values


@pytest.mark.parametrize("high_first", [True, False])
def test_ripple_of_a_square_wave(high_first):
    times, values = square(150e-6, high_first=high_first)
    assert measure.peak_to_peak(times, values, 5e-6, 15e-6) == pytest.approx(300e-6, rel=1e-6)


def test_mean_of_an_uneven_square_wave():
    times, values = square(150e-6)
    shifted = [value + (50e-6 if index % 200 < 100 else 0.0) for index, value in enumerate(values)]
    assert measure.mean(times, values, 5e-6, 15e-6) == pytest.approx(0.5, abs=2e-6)
    assert measure.mean(times, shifted, 5e-6, 15e-6) - 0.5 == pytest.approx(25e-6, abs=2e-6)


def test_mean_weights_by_time():
    times = [0.0, 1.0, 1.1, 4.0]
    values = [1.0, 1.0, 3.0, 3.0]
    assert measure.mean(times, values, 0.0, 4.0) == pytest.approx((1.0 + 0.1 * 2.0 + 2.9 * 3.0) / 4.0)


def test_window_outside_the_run_fails():
    times, values = square(150e-6)
    with pytest.raises(MeasureError):
        measure.peak_to_peak(times, values, 5e-6, 50e-6)
    with pytest.raises(MeasureError):
        measure.mean(times, values, 8e-6, 8e-6)


# ----------------------------------------------------------------------------
# Settling and edges
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("rising", [True, False])
def test_settling_of_an_exponential(rising):
    tau, start, final = 10e-6, 20e-6, 0.5
    times = [step * 0.05e-6 for step in range(4001)]
    begin = 0.0 if rising else 1.0
    values = [begin if t < start else final + (begin - final) * math.exp(-(t - start) / tau) for t in times]
    assert measure.settling_time(times, values, final, 0.01, start) == pytest.approx(
        tau * math.log(abs(begin - final) / (0.01 * final)), rel=2e-3)


def test_settling_never_reached_fails():
    times = [0.0, 1.0, 2.0]
    with pytest.raises(MeasureError):
        measure.settling_time(times, [0.0, 0.2, 0.4], 0.5, 0.01, 0.0)


def decaying_steps(error, shrink, periods=12, period=5e-6, final=0.5, points=50):
    times, values = [], []
    for index in range(periods):
        for step in range(points):
            times.append((index + step / points) * period)
            values.append(final + error * shrink ** index)
    times.append(periods * period)
    values.append(final + error * shrink ** periods)
    return times, values, [index * period for index in range(periods + 1)]


@pytest.mark.parametrize("error", [25e-3, -25e-3])
def test_residue_of_a_geometric_decay(error):
    shrink, first, periods = 0.75, 6, 4
    times, values, starts = decaying_steps(error, shrink)
    expected = abs(error) * shrink ** first * sum(shrink ** k for k in range(periods)) / periods
    assert measure.residue(times, values, starts, first, periods, shrink) == pytest.approx(expected, rel=5e-3)
    assert measure.residue(times, values, starts, first, periods, 0.5) < expected / 2


def test_last_window_ends_at_the_last_period():
    starts = [8.14e-6 + 5e-6 * index for index in range(17)]
    assert measure.last_window(starts, 4, 12) == 12
    longer = [8.14e-6 + 5e-6 * index for index in range(25)]
    assert measure.last_window(longer, 4, 12) == 20


def test_last_window_needs_the_skipped_periods():
    starts = [5e-6 * index for index in range(16)]
    with pytest.raises(MeasureError):
        measure.last_window(starts, 4, 12)
    with pytest.raises(MeasureError):
        measure.last_window(starts, 0, 0)


def test_residue_needs_whole_periods_and_a_shrink():
    times, values, starts = decaying_steps(1e-3, 0.75)
    with pytest.raises(MeasureError):
        measure.residue(times, values, starts, 3, 4, 0.75)
    with pytest.raises(MeasureError):
        measure.residue(times, values, starts, 9, 4, 0.75)
    with pytest.raises(MeasureError):
        measure.residue(times, values, starts, 6, 4, 1.0)


def test_dead_time_and_overlap():
    period, gap, edge = 5e-6, 5e-9, 0.1e-9
    times = [0.0, 2.5e-6 - edge, 2.5e-6, 2.5e-6 + gap, 2.5e-6 + gap + edge, period - edge, period, period + gap, period + gap + edge, 6e-6]
    first = [1.2, 1.2, 0.0, 0.0, 0.0, 0.0, 0.0, 1.2 * 0.0, 1.2, 1.2]
    second = [0.0, 0.0, 0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 0.0, 0.0]
    gaps = measure.dead_times(times, first, second, 0.6)
    assert min(gaps) == pytest.approx(gap, rel=0.05)
    overlapping = measure.dead_times(times, second, first, 0.6)
    assert all(value < 0 or value == pytest.approx(gap, rel=0.05) for value in overlapping)


def test_crossings_respect_direction():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert measure.crossings(times, values, 0.5, True) == pytest.approx([0.5, 2.5])
    assert measure.crossings(times, values, 0.5, False) == pytest.approx([1.5])


# ----------------------------------------------------------------------------
# Worst-case picks
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_worst_against_a_window(order):
    values = [0.495, 0.532, 0.470, 0.503][::order]
    assert measure.worst(values, 0.460, 0.540) == 0.532
    assert measure.worst(values, 0.490, 0.515) == 0.470


@pytest.mark.parametrize("order", [1, -1])
def test_worst_against_one_bound(order):
    values = [58.0, 61.5, 56.2, 70.0][::order]
    assert measure.worst(values, minimum=55.0) == 56.2
    assert measure.worst([-0.4, 0.9, -0.95][::order], -1.0, 1.0) == -0.95
    assert measure.worst([120.0, 250.0, 80.0][::order], maximum=300.0) == 250.0


def test_worst_rejects_nan_and_nothing():
    with pytest.raises(MeasureError):
        measure.worst([0.5, math.nan], 0.46, 0.54)
    with pytest.raises(MeasureError):
        measure.worst([], 0.46, 0.54)
    with pytest.raises(MeasureError):
        measure.worst([0.5])
