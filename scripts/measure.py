# ============================================================================
# measure.py   waveform and trim measurements of the reference
# ============================================================================

import bisect
import math


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform windows
# ----------------------------------------------------------------------------
def _check(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a waveform needs two or more points and one value per time")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the time axis is not monotonic")


def value_at(times, values, when):
    """Linear interpolation, never extrapolation."""
    _check(times, values)
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"{when:.6g} s lies outside the run ({times[0]:.6g} s to {times[-1]:.6g} s)")
    index = bisect.bisect_left(times, when)
    if times[index] == when or index == 0:
        return values[index]
    t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
    return v0 + (v1 - v0) * (when - t0) / (t1 - t0)


def window(times, values, start, stop):
    """The points inside [start, stop], with the two ends interpolated."""
    if not stop > start:
        raise MeasureError(f"the window {start:.6g} s to {stop:.6g} s is empty")
    inside = [(t, v) for t, v in zip(times, values) if start < t < stop]
    first, last = value_at(times, values, start), value_at(times, values, stop)
    return [start] + [t for t, _ in inside] + [stop], [first] + [v for _, v in inside] + [last]


def mean(times, values, start, stop):
    """Time-weighted mean, since the simulator's steps are not even."""
    ts, vs = window(times, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(ts, ts[1:], vs, vs[1:]))
    return area / (stop - start)


def peak_to_peak(times, values, start, stop):
    _, vs = window(times, values, start, stop)
    return max(vs) - min(vs)


# ----------------------------------------------------------------------------
# Edges and settling
# ----------------------------------------------------------------------------
def crossings(times, values, level, rising):
    """Interpolated times where the waveform crosses level in one direction."""
    _check(times, values)
    found = []
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def dead_times(times, first, second, level):
    """Gaps from each falling edge of one phase to the next rising edge of the other.

    A negative gap is an overlap: the rising edge came first, within the same half period.
    """
    gaps = []
    for falling, rising in ((first, second), (second, first)):
        rises = crossings(times, rising, level, True)
        for edge in crossings(times, falling, level, False):
            if rises:
                gaps.append(min(rises, key=lambda rise: abs(rise - edge)) - edge)
    if not gaps:
        raise MeasureError("no pair of edges was found")
    return gaps


def settling_time(times, values, final, tolerance, start):
    """Time from start until the waveform enters and stays within tolerance (a fraction) of final."""
    _check(times, values)
    band = abs(final) * tolerance
    if band <= 0:
        raise MeasureError("settling needs a final value other than zero")
    if abs(values[-1] - final) > band:
        raise MeasureError("the waveform never settles within the band")
    last_out = start
    for t, v in zip(times, values):
        if t >= start and abs(v - final) > band:
            last_out = t
    index = bisect.bisect_right(times, last_out)
    if last_out == start or index >= len(times):
        return 0.0 if last_out == start else math.inf
    # Interpolate the entry into the band between the last point out and the next point in.
    t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
    edge = final + math.copysign(band, v0 - final)
    entry = t0 + (t1 - t0) * (edge - v0) / (v1 - v0) if v1 != v0 else t1
    return max(entry, start) - start


def last_window(starts, periods, skipped):
    """Index of the first of the last periods whole periods, with at least skipped periods before it."""
    first = len(starts) - periods - 1
    if periods < 1 or first < skipped:
        raise MeasureError(f"{len(starts) - 1} whole periods leave no window of {periods} after {skipped}")
    return first


def residue(times, values, starts, first, periods, shrink):
    """Error left in the mean of periods first .. first+periods, for an error that shrinks geometrically.

    The mean of the same number of periods just before is compared with it. An error that
    shrinks by the factor shrink each period leaves shrink**n / (1 - shrink**n) of that change.
    """
    if not 0 < shrink < 1:
        raise MeasureError("the shrink factor lies between 0 and 1")
    if periods < 1 or first < periods or first + periods >= len(starts):
        raise MeasureError(f"periods {first - periods} to {first + periods} are not all inside the run")
    window = mean(times, values, starts[first], starts[first + periods])
    before = mean(times, values, starts[first - periods], starts[first])
    factor = shrink ** periods
    return abs(window - before) * factor / (1 - factor)


# ----------------------------------------------------------------------------
# Trim by the box method
# ----------------------------------------------------------------------------
def box_tc_ppm(temperatures, values):
    """(largest - smallest) / (mean x temperature span), in ppm per degree."""
    if len(temperatures) != len(values) or len(values) < 2:
        raise MeasureError("the box method needs two or more temperatures, one value each")
    span = max(temperatures) - min(temperatures)
    average = sum(values) / len(values)
    if span <= 0 or average == 0:
        raise MeasureError("the box needs a temperature span and a mean other than zero")
    return (max(values) - min(values)) / (abs(average) * span) * 1e6


def best_code(curves):
    """(code, box coefficient) of the flattest curve; curves maps code to (temperatures, values)."""
    if not curves:
        raise MeasureError("no trim code was measured")
    scored = {code: box_tc_ppm(*curve) for code, curve in curves.items()}
    code = min(sorted(scored), key=lambda key: scored[key])
    return code, scored[code]


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------
def margin(value, minimum=None, maximum=None):
    if minimum is None and maximum is None:
        raise MeasureError("a worst case needs a minimum or a maximum")
    bounds = []
    if minimum is not None:
        bounds.append(value - minimum)
    if maximum is not None:
        bounds.append(maximum - value)
    return min(bounds)


def worst(values, minimum=None, maximum=None):
    """The value with the least margin to its limits."""
    values = list(values)
    if not values:
        raise MeasureError("no value to pick from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    return min(values, key=lambda value: margin(value, minimum, maximum))
