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
     - fixed
     - C_comp, the V-t tables and [Ramp] are measured at every corner of
       every written file, all nine in the release build.
   * - 2.3
     - Pooling delays with slews can pass a class whose delay median misses.
     - not built
     - ``plan:liberty`` requires separate delay and slew medians and
       histograms per arc class, each held to 25 %.

3. Review of the revision after the strong configuration
=========================================================

The plan was revised once the strong configuration had been measured. The
findings of the revision's review, their fixes and what covers each are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pool of eight workers runs the ninth corner session after the
       shortest of the first eight, so the build ends later than its longest
       session.
     - high
     - Every corner session starts at once and the sessions share the cores.
       Each sweep is two transients from one operating point at -1.2 V, and
       the lattice is 4 mV through the knees and 40 mV far outside the rails.
     - ``reports/budget.md`` (session CPU minutes at every CI corner and the
       CI wall time)
   * - R2
     - The sign-off runs the planted faults one after another, so four faults
       that re-ran all corners took most of the CI run.
     - high
     - Faults are judged on ``iv_strong_typ`` at the typical corner alone.
       The pull-down fault sweeps only the strong enabled-low ramp again and
       keeps every other stored sweep.
     - faults in ``signoff/gpiov2.toml``, fault stage wall time in
       ``reports/budget.md``
   * - R3
     - A V-t window that must end within 0.5 % of the I-V solution never
       closes on the pull-up's 34 mV edge.
     - high
     - The waveform settles on its own, and the settled level is held to the
       I-V tables within the I-V acceptance carried through the fixture.
     - ``tests/test_vt.py`` (the 0.5 % settling limit just inside and past)
       and ``tests/test_qa_vt.py`` (the pull-up's 34 mV edge and a falling
       edge into VSSIO just inside and past the settled-level bound)
   * - R4
     - Windows that end per corner cannot share a waveform's time column.
     - medium
     - One fixed length per model and edge at every corner.
     - ``tests/test_vt.py`` (three waveforms of different settling times in
       one table) and ``tests/test_models.py`` (every table of every file
       ends at its configured window)
   * - R5
     - A models command that stopped on QA findings would turn the mA and
       swap faults into crashes, which the sign-off does not count as
       catches.
     - medium
     - The models command stops only on the sweep's method limits (split
       difference, displacement). The QA rules are their own gate.
     - faults ``currents_in_ma`` and ``swap_pullup_pulldown`` caught on
       ``iv_strong_typ``, and ``tests/test_cli.py``, where the models command
       exits 0 on a file with a finding that the qa command fails

4. Review of the CI sample and the release build
=================================================

The nine-corner build did not fit CI's hour once V-t was measured, so CI
signs off the three corners of gpiov2.ibs and a release build carries all
nine. The findings of that review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Locked files that arrive one part at a time fail the lock check of
       every landing before the last part.
     - high
     - Every locked file is copied at once, and each part's limits file is
       included when the part is built.
     - ``signoff lock`` in every CI run
   * - S2
     - At the measured rates the CI projection reaches the hour.
     - high
     - The sessions and benches were measured and cut (two transients a
       sweep instead of five, a coarser lattice away from the knees, one
       C_comp run a corner, the rising trip point from a sweep), and each
       bench runs one process per state, the states in parallel.
     - ``reports/budget.md``
   * - S3
     - No gate reads the QA findings of the temperature files.
     - medium
     - ``make release`` runs the QA gate on all four files and stops on a
       finding that ``signoff/pending`` does not hold with its value.
     - ``tests/test_cli.py`` (the gate on a listed and an unlisted finding of
       the 125 C file, and the release recipe's gate after its models)
   * - S4
     - Shared rows cannot bind at typ in CI and at three corners in the
       release, and nothing forced the release to include its six corners.
     - medium
     - ``signoff/gpiov2_release.toml`` includes
       ``gpiov2_release.limits.toml``, which the lock check requires of it.
     - ``signoff lock`` and ``signoff validate`` on both configurations
   * - S5
     - The CI profile does not fit the hour on a 2-core machine.
     - medium
     - CI stays on this 8-core machine.
     - none while the project stays on this machine

5. Review of the line simulation part
=====================================

Before the solver, the playback and the transistor-level bench were built,
their plan was given with the requirements to one reviewer who had no part
in it, and the loads were worked through short ngspice runs of one and two
pads. The table gives the five findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The far-end 50 % level falls in the strong edge's slow tail into L5
       (VDDIO/2 is 95 % of its swing at tt and is never crossed at
       ss_125C_3v00), and a falling pad first rises by 60 mV, so a departure
       counted in either direction starts the bound early.
     - high
     - The level is the midpoint of the transistor-level far end's settled
       levels before and after the edge, and the departure is counted in the
       edge's own direction.
     - ``tests/test_line_bench.py`` (the level of an edge that settles at
       1.735 V, the departure of a falling pad with a 60 mV rise before it),
       ``python3 -m erpadcurves.line.bench`` at tt_025C_3v30 (strong L5
       crosses at 4.35 ns)
   * - B2
     - A peak bound of 5 % of the absolute voltage lets a model that loses a
       100 mV overshoot pass.
     - medium
     - Each peak counts against max(50 mV, 5 % of its excursion from the
       settled level).
     - ``tests/test_line_bench.py`` (a far end stripped of its 100 mV
       overshoot scores 2.0)
   * - B3
     - Nothing checks the Ku and Kd solve and its C_comp term tightly; a
       C_comp sign inverted moved the far-end crossing by 49 ps and passed.
     - medium
     - A written linear driver with C_comp, whose fixture waveforms are its
       RC responses, must give back its Ku and Kd within 0.1 %, and the
       solver replays every written edge into its own fixtures.
     - ``tests/test_line_solver.py`` (the hand case, and the C_comp sign and
       factor 2 as patches applied to a copy, both caught; fixture replay,
       worst ratio 0.080)
   * - B4
     - Twelve two-pad runs at once need 12.6 GB beside the sign-off's other
       benches.
     - high
     - The transistor-level runs go through a pool of three, and the benches
       bergeron and playback share one set of runs behind a lock.
     - ``config/line.toml`` ([line.run] pool), reports/bergeron.md (peak
       memory of a run)
   * - B5
     - Release rows in the release limits file fail the release before the
       bench exists.
     - medium
     - The release rows are a part file of their own,
       ``gpiov2_bergeron_release.limits.toml``.
     - ``signoff/gpiov2_release.toml``, which includes both line files; the
       release run at the eight other corners has not been made
       (``plan:release``)

6. Review of the written files and staged drivers
=================================================

After the line rows were measured and missed, the rules for what the
written files hold and the plan for staged drivers were given with the
requirements to one reviewer who had no part in them. The table gives the
four findings. Staged drivers are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A model written with NA in its min and max columns where it missed
       would be run on typical tables by a simulator, which reads NA as
       typical: 99.4 mA of drive against 64.6 mA at ss_125C_3v00, 54 % too
       strong.
     - high
     - A model is never written with NA. A model with a left-out corner is
       left out of every file that holds that corner, written in full to
       ``build/ibis/candidates/``, and written to ``gpiov2_tt_025c.ibs``
       where it met the rows at tt_025C_3v30.
     - ``tests/test_left_out.py`` (a model left out at one of two corners in
       both orders, every built file read back without NA), the QA gate and
       the peer report on the single-corner file and the candidates, and the
       CI bench ``bergeron`` on gpiov2_strong of ``gpiov2_tt_025c.ibs``
   * - D2
     - The line rows bound three corners only, so the slow-slew columns of
       the -40 C and 125 C files would have been written unjudged, and
       gpiov2_pullup had never been run on a line.
     - high
     - The release rows bind at the eight corners besides tt_025C_3v30, a
       model that missed at every corner that was run is left out of every
       file, and gpiov2_pullup is run on L1 to L6 with its own windows.
     - ``tests/test_left_out.py`` (config/ibis.toml and
       ``signoff/pending`` held to the same list, a model that missed at
       every corner run leaves every file), reports/bergeron.md (gpiov2_pullup
       at the three CI corners); the release run at all nine corners is not
       made yet (``plan:release``)
   * - D3
     - Stage sweeps for both output configurations add eight ramps to every
       corner session and 16 edges to the V-t run, and four two-pad runs on
       top of the sign-off's 16.4 GB reach 20.6 GB.
     - medium
     - Stage sweeps and waveforms are made in CI only for a configuration
       written staged, each corner's V-t run is split into two processes,
       and the line pool is three.
     - ``config/line.toml`` (pool 3) and reports/budget.md (the sign-off's
       measured peak memory); staged drivers are not built yet
       (``plan:bergeron``)
   * - D4
     - Once the strong model is staged, the planted pull-down fault would
       leave the large-leg stage's stored ramp unpatched, so iv_strong_typ
       would stay near 0.48 and the fault would pass.
     - medium
     - The iv bench judges the stage sum and the build does not stop on it,
       and the fault's build sweeps the large-leg stage's enabled-low ramp
       again beside the full pad's.
     - staged drivers are not built yet (``plan:bergeron``); until then the
       fault runs as the method, section 7, describes
