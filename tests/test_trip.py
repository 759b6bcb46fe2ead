# ----------------------------------------------------------------------
# test_trip.py    Input trip points from pad ramps
# ----------------------------------------------------------------------

import numpy as np
import pytest

from erpadcurves import trip
from erpadcurves.trip import TripError

VCCD   = 1.8
LEVEL  = VCCD / 2
HIGH   = 1.90          # V, rising trip of the synthetic buffer
LOW    = 1.30          # V, falling trip
RATE   = 0.005e6       # V/s
EDGE_S = 1e-6          # output edge, 5 mV of pad at RATE


def buffer_ramp(start, stop, points=4001):
    """Pad from start to stop through a buffer with hysteresis, output moving over EDGE_S."""
    time = np.linspace(0.0, abs(stop - start) / RATE, points)
    pad = start + np.sign(stop - start) * RATE * time
    rising = stop > start
    state = 0.0 if rising else 1.0
    output, since = np.empty(points), None
    for index in range(points):
        if since is None and ((rising and pad[index] > HIGH) or (not rising and pad[index] < LOW)):
            since = abs((HIGH if rising else LOW) - start) / RATE
        moved = 0.0 if since is None else min(1.0, (time[index] - since) / EDGE_S)
        output[index] = VCCD * (state + (1 - 2 * state) * moved)
    return time, pad, output


def test_trip_points_of_a_hysteresis_buffer():
    rising = trip.trip_point(*buffer_ramp(0.0, 3.3), LEVEL, True)
    falling = trip.trip_point(*buffer_ramp(3.3, 0.0), LEVEL, False)

    # Half swing is reached half an edge after the trip
    assert rising == pytest.approx(HIGH + 0.5 * EDGE_S * RATE, abs=1e-4)
    assert falling == pytest.approx(LOW - 0.5 * EDGE_S * RATE, abs=1e-4)


def test_figures_name_vinh_and_vinl():
    found = trip.figures(buffer_ramp(0.0, 3.3), buffer_ramp(3.3, 0.0), LEVEL)

    assert found["vinh_v"] > found["vinl_v"]
    assert found["hysteresis_v"] == pytest.approx(found["vinh_v"] - found["vinl_v"])
    assert found["level_v"] == LEVEL


def test_swapped_records_fail():
    with pytest.raises(TripError, match="rising sense"):
        trip.figures(buffer_ramp(3.3, 0.0), buffer_ramp(0.0, 3.3), LEVEL)


def test_crossing_by_hand():
    # A straight output edge crosses half swing where the hand sum puts it
    time = np.array([0.0, 1.0, 2.0, 3.0])
    pad = np.array([0.0, 1.0, 2.0, 3.0])
    output = np.array([0.0, 0.3, 1.5, 1.5])

    assert trip.trip_point(time, pad, output, 0.9, True) == pytest.approx(1.5)
    assert trip.trip_point(time, pad[::-1], output[::-1], 0.9, False) == pytest.approx(3.0 - 1.5)


def test_pause_in_the_ramp_is_taken():
    time, pad, output = buffer_ramp(0.0, 3.3)
    pad[100:110] = pad[100]

    assert trip.trip_point(time, pad, output, LEVEL, True) == pytest.approx(HIGH, abs=1e-2)


# ----------------------------------------------------------------------
# Hysteresis window
# ----------------------------------------------------------------------

@pytest.mark.parametrize("start, stop, trip_at, found", [
    (0.0, HIGH - 0.01, HIGH, False), (0.0, HIGH + 0.01, HIGH, True),
    (3.3, LOW + 0.01, LOW, False), (3.3, LOW - 0.01, LOW, True),
], ids=["rising inside", "rising past", "falling inside", "falling past"])
def test_ramp_inside_and_past_the_window(start, stop, trip_at, found):
    ramp, rising = buffer_ramp(start, stop), stop > start

    if found:
        assert trip.trip_point(*ramp, LEVEL, rising) == pytest.approx(trip_at, abs=3e-3)
    else:
        with pytest.raises(TripError, match=f"0 times in the {'rising' if rising else 'falling'} sense"):
            trip.trip_point(*ramp, LEVEL, rising)


# ----------------------------------------------------------------------
# Garbled ramps
# ----------------------------------------------------------------------

def test_inverted_output_fails():
    time, pad, output = buffer_ramp(0.0, 3.3)

    with pytest.raises(TripError, match="rising sense"):
        trip.trip_point(time, pad, VCCD - output, LEVEL, True)


def test_glitch_fails():
    time, pad, output = buffer_ramp(0.0, 3.3)
    output[100:103] = VCCD

    with pytest.raises(TripError, match="2 times"):
        trip.trip_point(time, pad, output, LEVEL, True)


@pytest.mark.parametrize("damage", ["nan", "length", "time", "direction", "flat", "turns", "text"])
def test_garbled_ramp_fails(damage):
    time, pad, output = buffer_ramp(0.0, 3.3)
    if damage == "nan":
        output[50] = np.nan
    elif damage == "length":
        output = output[:-1]
    elif damage == "time":
        time[60] = time[59]
    elif damage == "direction":
        pad = pad[::-1]
    elif damage == "flat":
        pad = np.zeros_like(pad)
    elif damage == "turns":
        pad[30] = pad[28] - 1e-3
    else:
        output = ["high"] * len(time)

    with pytest.raises(TripError):
        trip.trip_point(time, pad, output, LEVEL, True)
