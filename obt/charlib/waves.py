"""Crossings, levels and integrals on sampled waveforms (lists of time and value)."""

import bisect


def crossings(time, values, level, rising, start, stop):
    """Times where the wave crosses level in one direction between start and stop, linearly interpolated."""
    found = []
    first = max(bisect.bisect_left(time, start) - 1, 0)
    for i in range(first, len(time) - 1):
        if time[i] > stop:
            break
        a, b = values[i], values[i + 1]
        if (a < level <= b) if rising else (a > level >= b):
            t = time[i] + (level - a) / (b - a) * (time[i + 1] - time[i])
            if start <= t <= stop:
                found.append(t)
    return found


def last_crossing(time, values, level, rising, start, stop):
    found = crossings(time, values, level, rising, start, stop)
    return found[-1] if found else None


def value_at(time, values, t):
    if not time[0] <= t <= time[-1]:
        raise ValueError(f"{t * 1e12:.1f} ps lies outside the simulated time")
    i = min(max(bisect.bisect_right(time, t) - 1, 0), len(time) - 2)
    share = (t - time[i]) / (time[i + 1] - time[i]) if time[i + 1] > time[i] else 0.0
    return values[i] + share * (values[i + 1] - values[i])


def extremes(time, values, start, stop):
    inside = [v for t, v in zip(time, values) if start <= t <= stop]
    inside += [value_at(time, values, start), value_at(time, values, stop)]
    return min(inside), max(inside)


def integral(time, values, start, stop):
    """Trapezoidal integral from start to stop."""
    if stop <= start:
        return 0.0
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)
