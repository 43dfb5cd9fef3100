"""Amplitude of one frequency component of a simulated record."""

import cmath
import math

from freq import RecordError, interpolate, read_record

# a window shorter than this many whole periods is refused
MIN_PERIODS = 8


def amplitude(times, values, frequency, start, stop):
    """Peak amplitude of the component at `frequency` over whole periods from `start`.

    The record is taken as piecewise linear between its samples, and each piece is
    integrated against exp(-j w t) in closed form, so uneven steps need no resampling.
    The window is cut to a whole number of periods, over which a constant level
    contributes nothing. Linear interpolation reads a sine low by about (pi f h)^2 / 3
    for steps h, 0.2 % at 4.9 GHz and 5 ps.
    """
    if not frequency > 0 or not stop > start:
        raise RecordError(f"bad window {start:g} to {stop:g} s or frequency {frequency:g} Hz")
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < MIN_PERIODS:
        raise RecordError(f"{stop - start:g} s holds {periods} periods of {frequency:g} Hz, "
                          f"at least {MIN_PERIODS} needed")
    end = start + periods / frequency
    if not times or times[0] > start or times[-1] < end:
        first, last = (times[0], times[-1]) if times else (math.nan, math.nan)
        raise RecordError(f"the record ({first:g} to {last:g} s) does not cover {start:g} to {end:g} s")

    points = [(start, interpolate(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < end]
    points.append((end, interpolate(times, values, end)))

    omega = 2 * math.pi * frequency
    k = -1j * omega
    total = 0j
    for (t0, x0), (t1, x1) in zip(points, points[1:]):
        span = t1 - t0
        if span <= 0:
            continue
        if span > 0.25 / frequency:
            raise RecordError(f"a step of {span:g} s at {t0:g} s is over a quarter period of {frequency:g} Hz")
        slope = (x1 - x0) / span
        # integral of (x0 + slope (t - t0)) exp(k t) over the piece
        total += (cmath.exp(k * t1) * (x1 / k - slope / k ** 2)
                  - cmath.exp(k * t0) * (x0 / k - slope / k ** 2))
    return 2 * abs(total) / (end - start)


def ripple(path, frequency, start, stop):
    """amplitude() of a two-column wrdata record, read over the window only."""
    # one sample either side, so the ends can be interpolated
    margin = 1e-9
    times, values = read_record(path, start - margin, stop + margin)
    return amplitude(times, values, frequency, start, stop)
