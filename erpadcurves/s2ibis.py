# ----------------------------------------------------------------------
# s2ibis.py    s2ibis-style hybrid driver tables
# ----------------------------------------------------------------------

import dataclasses

import numpy as np

from .iv import EDGE, IVError, check_column, judged

STEPS = 5   # sweep steps back to the second point of the extension


def grid_index(v, voltage, name):
    found = np.flatnonzero(np.abs(v - voltage) <= EDGE)
    if found.size != 1:
        raise IVError(f"{name}: {voltage:g} V is not a point of the sweep")
    return int(found[0])


def extension(v, current, anchor, other, where):
    slope = (current[anchor] - current[other]) / (v[anchor] - v[other])
    return current[anchor] + slope * (where - v[anchor])


def hybrid_column(column, steps=STEPS):
    """The column with [Pulldown] and [Pullup] made as s2ibis makes them.

    [Pulldown] below 0 V is the enabled-low sweep less [GND Clamp], from 0 V
    to Vcc the sweep as simulated, and above Vcc a straight line through the
    points at Vcc and five sweep steps below it. [Pullup] follows the same
    scheme in Vcc - V with [POWER Clamp].
    """
    check_column(column)
    if "enabled_low" not in column.composites or "enabled_high" not in column.composites:
        raise IVError(f"{column.corner} has no driver tables to make hybrid")
    v = column.v
    zero, top = grid_index(v, 0.0, column.corner), grid_index(v, column.vcc, column.corner)
    if top - steps < zero or zero + steps > top:
        raise IVError(f"{column.corner}: fewer than {steps} sweep steps between 0 V and Vcc")

    pulldown = column.i_low - column.gnd_clamp
    pulldown[zero:top + 1] = column.i_low[zero:top + 1]
    pulldown[top + 1:] = extension(v, column.i_low, top, top - steps, v[top + 1:])

    # Vcc - V rises as V falls, so five steps before Vcc - V = Vcc lie
    # above 0 V in pad voltage.
    pullup = column.i_high - column.power_clamp
    pullup[zero:top + 1] = column.i_high[zero:top + 1]
    pullup[:zero] = extension(v, column.i_high, zero, zero + steps, v[:zero])
    return dataclasses.replace(column, pulldown=pulldown, pullup=pullup)


# ----------------------------------------------------------------------
# Departure from full subtraction
# ----------------------------------------------------------------------

def departure(full, hybrid):
    """Largest difference of each hybrid table from full subtraction over -Vcc to 2Vcc.

    Returns {table: (difference in A, voltage in the table's own terms)}, the
    hybrid less the full table at the place of the largest magnitude.
    """
    inside = judged(full)
    v = full.v[inside]
    found = {}
    for name, voltage in (("pulldown", v), ("pullup", full.vcc - v)):
        difference = getattr(hybrid, name)[inside] - getattr(full, name)[inside]
        index = int(np.argmax(np.abs(difference)))
        found[name] = (float(difference[index]), float(voltage[index]))
    return found

