=====================================
erpadcurves design review of the plan
=====================================

1. Findings
===========

The plan was given to reviewers who had no part in it, with the requirements
and nothing else. Each finding below was shown with a failing case. The table
gives the case, its severity, the fix taken and the test or run that covers it.
A finding whose part is not built yet names the row of ``signoff/pending``
that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Clamp knees fall between the points of a 20 mV grid. At tt 25 C the
       knee near -0.63 V gives r = 1.6 between grid points while the build
       judged only the swept points.
     - high
     - The ramp steps 2 mV through both clamp knees (-1.2 V to -0.2 V, and
       VDDIO + 0.2 V to VDDIO + 1.2 V) and the reduction is judged on every
       dense point between breakpoints, to r <= 0.5, for the composites and
       for each table on its own.
     - ``tests/test_iv.py`` (exponential knee with n kT/q = 21.6 mV judged
       between breakpoints), bench ``iv_strong`` at all nine corners
   * - 2
     - V-t windows that start at each pad's own departure lose the OUT to PAD
       delay and pair samples of the two fixtures taken at different times.
     - high
     - All waveforms of one edge share the OUT 50 % point as time zero.
     - not built, ``plan:vt`` and ``plan:bergeron``
   * - 3
     - One voltage column cannot hold three sweep ranges when the columns
       have different Vcc.
     - medium
     - Every corner is swept from -4.2 V to 7.2 V. Each file has one axis for
       the ground-referenced tables and one for the Vcc-referenced tables,
       both from -max(Vcc) to 2 max(Vcc), shared by its three columns.
     - ``tests/test_iv.py`` and ``tests/test_ibis.py`` (three columns at
       3.0 V, 3.3 V and 3.6 V)
   * - 4
     - Input arcs under a ``when`` that leaves the buffer mode open are timed
       at the slowest mode, which differs from the kit by up to 55 %.
     - high
     - The input arcs are written for all three buffer modes.
     - not built, ``plan:liberty``
   * - 5
     - Doubling the length of one of the 28 pull-down units moves the current
       by 2 %, so the planted fault sits at the bound.
     - medium
     - The patch doubles the length in the unit subcircuit that every unit
       shares.
     - fault ``long_pulldown_unit`` in ``signoff/gpiov2.toml``
   * - 6
     - The CI time did not close (over 500 CPU minutes against 480).
     - high
     - One bench per configuration, a reduced CI sample and measured stage
       costs.
     - ``reports/budget.md`` and the CI wall time
   * - 7
     - Ranking min and max per table puts leakage in charge of the clamp
       tables and mixes corners within one column.
     - medium
     - Corners are ranked once per file by drive strength at VDDIO/2.
     - ``tests/test_iv.py`` (both orders, leakage against strength)
   * - 8
     - ngspice 45 starts two OpenMP threads, so run costs understate CPU time.
     - medium
     - Every run sets ``num_threads=1``.
     - ``reports/budget.md``

2. Second review
================

A second reading of the plan and the specification gave three more cases.
Each was checked against the build as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 48

   * - No.
     - Case
     - State
     - Action
   * - 2.1
     - The bench could read one file for a corner that is written twice, so
       gpiov2.ibs could miss the bound while the temperature file passes.
     - fixed
     - The bench judges every written column that holds its corner, in every
       file, and fails when an expected file or column is missing.
   * - 2.2
     - Six of the nine corners have no V-t, [Ramp] or C_comp data for the
       temperature files.
     - partly fixed
     - C_comp is measured at all nine corners. V-t and [Ramp] are not built,
       and ``plan:vt`` requires them at all nine corners.
   * - 2.3
     - Pooling delays with slews can pass a class whose delay median misses.
     - not built
     - ``plan:liberty`` requires separate delay and slew medians and
       histograms per arc class, each held to 25 %.
