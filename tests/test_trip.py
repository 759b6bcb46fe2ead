# ----------------------------------------------------------------------
# test_trip.py    Input trip points from a pad ramp
# ----------------------------------------------------------------------

import numpy as np
import pytest

from erpadcurves import trip
from erpadcurves.trip import TripError

VCCD   = 1.8
LEVEL  = VCCD / 2
HIGH   = 1.90          # V, rising trip of the synthetic buffer
LOW    = 1.30          # V, falling trip
EDGE_S = 1e-9          # output edge


def buffer_ramp(peak=3.3, bottom=0.0, rate=0.1e6, points=4001):
    """Pad up to peak and down to bottom, with a buffer whose output moves over EDGE_S."""
    rise, fall = peak / rate, (peak - bottom) / rate
    time = np.linspace(0.0, rise + fall, points)
    pad = np.where(time <= rise, time * rate, peak - (time - rise) * rate)
    output = np.zeros(points)
    state, since = 0.0, -1.0
    for index in range(1, points):
        if state == 0.0 and pad[index] > HIGH and time[index] <= rise:
            state, since = 1.0, time[index - 1] + (HIGH - pad[index - 1]) / rate
        elif state == 1.0 and pad[index] < LOW and time[index] > rise:
            state, since = 0.0, time[index - 1] + (pad[index - 1] - LOW) / rate
        moved = min(1.0, (time[index] - since) / EDGE_S) if since >= 0 else 1.0
        output[index] = VCCD * (moved if state else 1 - moved)
    output[time < 0] = 0
    return time, pad, output


def test_trip_points_of_a_hysteresis_buffer():
    time, pad, output = buffer_ramp()
    rising, falling = trip.trip_points(time, pad, output, LEVEL)

    # The output reaches half swing half an edge after the trip, 0.05 mV of pad at 0.1 V/us
    assert rising == pytest.approx(HIGH + 0.5 * EDGE_S * 0.1e6, abs=1e-3)
    assert falling == pytest.approx(LOW - 0.5 * EDGE_S * 0.1e6, abs=1e-3)
    assert rising > falling


def test_figures_name_vinh_and_vinl():
    found = trip.figures(*buffer_ramp(), LEVEL, "pullup", "three_stated")

    assert found["vinh_v"] > found["vinl_v"]
    assert found["hysteresis_v"] == pytest.approx(found["vinh_v"] - found["vinl_v"])
    assert (found["configuration"], found["state"], found["level_v"]) == ("pullup", "three_stated", LEVEL)


def test_crossing_by_hand():
    # A straight output edge crosses half swing where the hand sum puts it
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    pad = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    output = np.array([0.0, 0.3, 1.5, 1.5, 0.0])

    rising, falling = trip.trip_points(time, pad, output, 0.9)

    assert rising == pytest.approx(1.5)
    assert falling == pytest.approx(1.0 - 0.6 / 1.5)


# ----------------------------------------------------------------------
# Hysteresis window
# ----------------------------------------------------------------------

@pytest.mark.parametrize("peak, found", [(HIGH - 0.01, False), (HIGH + 0.01, True)])
def test_rising_ramp_inside_and_past_the_window(peak, found):
    ramp = buffer_ramp(peak=peak)

    if found:
        rising, falling = trip.trip_points(*ramp, LEVEL)
        assert rising == pytest.approx(HIGH, abs=1e-3) and falling == pytest.approx(LOW, abs=1e-3)
    else:
        with pytest.raises(TripError, match="0 times in the rising sense"):
            trip.trip_points(*ramp, LEVEL)


@pytest.mark.parametrize("bottom, found", [(LOW + 0.01, False), (LOW - 0.01, True)])
def test_falling_ramp_inside_and_past_the_window(bottom, found):
    ramp = buffer_ramp(bottom=bottom)

    if found:
        assert trip.trip_points(*ramp, LEVEL)[1] == pytest.approx(LOW, abs=1e-3)
    else:
        with pytest.raises(TripError, match="0 times in the falling sense"):
            trip.trip_points(*ramp, LEVEL)


# ----------------------------------------------------------------------
# Garbled ramps
# ----------------------------------------------------------------------

def test_inverted_output_fails():
    time, pad, output = buffer_ramp()

    with pytest.raises(TripError, match="rising sense"):
        trip.trip_points(time, pad, VCCD - output, LEVEL)


def test_glitch_fails():
    time, pad, output = buffer_ramp()
    output[100:103] = VCCD

    with pytest.raises(TripError, match="2 times"):
        trip.trip_points(time, pad, output, LEVEL)


@pytest.mark.parametrize("damage", ["nan", "length", "time", "flat", "turns", "text"])
def test_garbled_ramp_fails(damage):
    time, pad, output = buffer_ramp()
    if damage == "nan":
        output[50] = np.nan
    elif damage == "length":
        output = output[:-1]
    elif damage == "time":
        time[60] = time[59]
    elif damage == "flat":
        pad = np.sort(pad)
    elif damage == "turns":
        pad[30] = pad[28]
    else:
        output = ["high"] * len(time)

    with pytest.raises(TripError):
        trip.trip_points(time, pad, output, LEVEL)
