# ----------------------------------------------------------------------
# trip.py    Input buffer trip points from a pad ramp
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


def trip_points(time, pad, output, level):
    """(rising, falling) pad voltages where the output crosses level.

    The pad must rise to its peak and then fall, and the output must cross once
    each way: up while the pad rises and down while it falls. A pad that stops
    inside the hysteresis window gives no crossing, which is an error.
    """
    try:
        time, pad, output = (np.asarray(values, dtype=float) for values in (time, pad, output))
    except (TypeError, ValueError) as error:
        raise TripError(f"trip ramp is not numeric ({error})") from None
    if not (time.ndim == pad.ndim == output.ndim == 1 and time.size == pad.size == output.size and time.size >= 3):
        raise TripError("trip ramp vectors are empty or of different lengths")
    if not np.all(np.isfinite(np.concatenate([time, pad, output]))) or np.any(np.diff(time) <= 0):
        raise TripError("trip ramp holds a non-finite value or a time that does not increase")

    peak = int(np.argmax(pad))
    if peak == 0 or peak == pad.size - 1:
        raise TripError("the pad does not rise and then fall")
    if np.any(np.diff(pad[:peak + 1]) < 0) or np.any(np.diff(pad[peak:]) > 0):
        raise TripError("the pad ramp is not monotonic on each side of its peak")

    found = []
    for rising, part in ((True, slice(0, peak + 1)), (False, slice(peak, None))):
        up = crossings(time[part], output[part], level, True)
        down = crossings(time[part], output[part], level, False)
        wanted, other = (up, down) if rising else (down, up)
        if len(wanted) != 1 or len(other):
            sense = "rising" if rising else "falling"
            raise TripError(f"the output crosses {level:g} V {len(wanted)} times in the {sense} sense and "
                            f"{len(other)} times against it while the pad is {sense}")
        found.append(float(np.interp(wanted[0], time, pad)))
    return tuple(found)


def figures(time, pad, output, level, configuration, state):
    rising, falling = trip_points(time, pad, output, level)
    return {"vinh_v": rising, "vinl_v": falling, "hysteresis_v": rising - falling, "level_v": level,
            "configuration": configuration, "state": state}
