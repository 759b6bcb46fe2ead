# ----------------------------------------------------------------------
# trip.py    Input buffer trip points from pad ramps
# ----------------------------------------------------------------------

import numpy as np


class TripError(ValueError):
    pass


def crossings(time, signal, level, rising):
    """Times where signal crosses level in one sense, by linear interpolation."""
    above = signal > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def trip_point(time, pad, output, level, rising):
    """Pad voltage where the output crosses level on one monotonic pad ramp.

    On a rising ramp the output must cross upward exactly once and never
    downward, and the other way round on a falling ramp. A ramp that stops
    inside the hysteresis window gives no crossing, which is an error.
    """
    sense = "rising" if rising else "falling"
    try:
        time, pad, output = (np.asarray(values, dtype=float) for values in (time, pad, output))
    except (TypeError, ValueError) as error:
        raise TripError(f"{sense} trip ramp is not numeric ({error})") from None
    if not (time.ndim == pad.ndim == output.ndim == 1 and time.size == pad.size == output.size and time.size >= 2):
        raise TripError(f"{sense} trip ramp vectors are empty or of different lengths")
    if not np.all(np.isfinite(np.concatenate([time, pad, output]))) or np.any(np.diff(time) <= 0):
        raise TripError(f"{sense} trip ramp holds a non-finite value or a time that does not increase")
    steps = np.diff(pad) * (1 if rising else -1)
    if np.any(steps < 0) or not np.any(steps > 0):
        raise TripError(f"the pad does not ramp monotonically in the {sense} sense")

    wanted = crossings(time, output, level, rising)
    other = crossings(time, output, level, not rising)
    if len(wanted) != 1 or len(other):
        raise TripError(f"the output crosses {level:g} V {len(wanted)} times in the {sense} sense and "
                        f"{len(other)} times against it while the pad is {sense}")
    return float(np.interp(wanted[0], time, pad))


def figures(rising, falling, level):
    """Vinh and Vinl from a rising and a falling (time, pad, output) record."""
    high = trip_point(*rising, level, True)
    low = trip_point(*falling, level, False)
    return {"vinh_v": high, "vinl_v": low, "hysteresis_v": high - low, "level_v": level}
