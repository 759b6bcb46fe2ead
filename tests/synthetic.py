# ----------------------------------------------------------------------
# synthetic.py    Diode clamp curves for synthetic test sweeps
# ----------------------------------------------------------------------

import numpy as np


def diode(forward, slope, saturation=1e-15, series=0.75):
    # Series resistance keeps the clamp finite past the knee, as in the kit's
    # ESD devices. The junction voltage is found by bisection.
    low, high = np.minimum(forward, 0.0), np.maximum(forward, 0.0)
    for _ in range(100):
        junction = (low + high) / 2
        excess = junction + series * saturation * np.expm1(np.minimum(junction / slope, 700)) - forward
        low, high = np.where(excess < 0, junction, low), np.where(excess < 0, high, junction)
    return saturation * np.expm1((low + high) / 2 / slope)
