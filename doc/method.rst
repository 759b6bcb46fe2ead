==============================
erpadcurves I-V method, gpiov2
==============================

1. Design
=========

erpadcurves builds the I-V part of the IBIS models of the sky130_fd_io GPIO pad
(sky130_fd_io__top_gpiov2) from the kit's transistor netlist. One ngspice
session per corner sweeps the pad in three configurations and four states
each. The sweeps are split into clamp and driver currents by full
subtraction, reduced to at most 100 rows per table and written to the .ibs
files. The files are read back by the project's own parser before any figure
is computed from them, and the sign-off benches ``iv_strong``, ``iv_slow``
and ``iv_pullup`` judge them against fresh runs of the sign-off's own
netlist.

CI builds and signs off the three corners of gpiov2.ibs (tt_025C_3v30,
ss_125C_3v00, ff_n40C_3v60), which span both temperature extremes, and
writes gpiov2.ibs and the single-corner file gpiov2_tt_025c.ibs. The
release build sweeps all nine corners and writes all five files, and
``signoff/gpiov2_release.toml`` signs it off.

The flow has six stages.

.. list-table::
   :header-rows: 1

   * - Stage
     - Command
     - Output
   * - Netlist
     - ``python3 -m erpadcurves netlist``
     - ``build/netlist/sky130_fd_io__top_gpiov2.spice``
   * - Sweep
     - ``python3 -m erpadcurves sweep [--release]``
     - ``build/runs/CORNER/`` (sweeps.npz, report.json, deck and log) and
       ``build/runs/CORNER/vt/`` (vt.npz, vt.json, deck and log)
   * - Models
     - ``python3 -m erpadcurves models [--release]``
     - ``build/ibis/*.ibs``, ``build/reports/iv.md``, ``build/reports/qa.md``, ``build/reports/peer.md``,
       ``build/plots/``
   * - Hybrid
     - ``python3 -m erpadcurves models --subtraction s2ibis [--release]``
     - ``build/ibis/s2ibis/*.ibs``, ``build/reports/s2ibis.md``, ``build/plots/s2ibis_*.png``
   * - QA gate
     - ``python3 -m erpadcurves qa --gate signoff/pending [--release]``
     - findings of the written files that the pending list does not hold
   * - Sign-off
     - ``signoff run signoff/gpiov2.toml`` (or ``gpiov2_release.toml``)
     - ``build/signoff/gpiov2/report.json``

2. Netlist
==========

The netlist is the subcircuit closure of sky130_fd_io__top_gpiov2 in the kit's
``sky130_fd_io.spice``. A missing kit file or subcircuit stops the build with
its name. The device models come from ``libs.tech/combined/sky130.lib.spice``,
the library that the sign-off uses.

The kit instantiates sky130_fd_pr__esd_nfet_g5v0d10v5 at W = 5.4 um and
L = 0.6 um in sky130_fd_io__signal_5_sym_hv_local_5term. The model has no bin
below W = 17.5 um, so ngspice stops with "could not find a valid modelname".
The instance is replaced by sky130_fd_pr__nfet_g5v0d10v5 of the same size. The
subcircuit is used twice in the input path (Xggnfet1_q0 and Xggnfet6_q0 of
sky130_fd_io__gpio_ovtv2_buf_localesd), as grounded-gate clamps that are off in
normal operation. The netlist header lists both.

The characteriser copies the netlist into each run folder, so the sign-off's
netlist and the characterised one are separate files.

3. Runs
=======

Every run is one ngspice process in its own folder, with ``num_threads=1``,
``ngbehavior=hsa`` and ``ng_nomodcheck``. Any error line, a missing result
file, or a run at a temperature other than the corner's stops the build with
the deck and log named. Each corner's ``report.json`` records the model
library, its section, the model files that the section loads and the
temperature that ngspice reported, so that a 125 C run says which models it
used. The .ibs notes carry the same library, section and temperature for each
column.

The report also lists every ramp with its configuration, state, simulated
points, displacement figures and CPU seconds, and the CPU seconds of reading
the netlist and models, of the C_comp run and of the trip run. ngspice's own
"Total analysis time" is wall time, so each deck marks the end of every run
with ``shell sh cpu.sh NAME``, a short script written into the run folder
that appends the process's user and system time from /proc to
``marks.txt``. The marks must appear in the order of the runs and never
fall, or the build stops.

4. Sweeps
=========

4.1 Configurations and states
-----------------------------

Each session sweeps three configurations, set by DM[2:0] and SLOW, in the
order of the next table.

.. list-table::
   :header-rows: 1

   * - Configuration
     - DM[2:0]
     - SLOW
     - Drivers
   * - strong
     - 110
     - 0
     - strong push-pull
   * - slow
     - 110
     - 1
     - slow-slew push-pull
   * - pullup
     - 010
     - 0
     - strong pull-down while OUT = 0, resistive pull-up while OUT = 1

Every configuration is swept in the four states below. OUT, OE_N, INP_DIS
and DM are VCCD-domain levels. The other pins are listed in
``config/pad.toml``.

.. list-table::
   :header-rows: 1

   * - State
     - OE_N
     - OUT
     - INP_DIS
   * - three_stated
     - 1
     - 0
     - 0
   * - three_stated_inp_dis
     - 1
     - 0
     - 1
   * - enabled_low
     - 0
     - 0
     - 0
   * - enabled_high
     - 0
     - 1
     - 0

4.2 Ramp
--------

The pad is swept from -4.2 V to 7.2 V, which holds -Vcc to 2Vcc of every
column in a file whose Vcc lies between 3.0 V and 3.6 V. Each sweep is two
transients that start from one operating point at -1.2 V, the far edge of
the lower knee: one falls to -4.2 V and the other rises to 7.2 V. A single
rise from -4.2 V carried the history of the clamps' 3 A into the lower knee,
where the two three-stated sweeps of the slow configuration then differed by
7.5 uA at 15 to 57 mA (ff 25 C), against 0.001 uA when the knee started from
an operating point at -1.2 V. The lattice has six stretches, given below.

.. list-table::
   :header-rows: 1

   * - Stretch
     - Lattice step
     - Ramp rate
   * - -4.2 V to -1.2 V
     - 40 mV
     - 0.01 V/us
   * - -1.2 V to -0.2 V (lower clamp knee)
     - 4 mV
     - 0.001 V/us
   * - -0.2 V to VDDIO + 0.2 V
     - 20 mV
     - 0.005 V/us
   * - VDDIO + 0.2 V to VDDIO + 1.2 V (upper clamp knee)
     - 4 mV
     - 0.001 V/us
   * - VDDIO + 1.2 V to VDDIO + 1.6 V
     - 20 mV
     - 0.005 V/us
   * - VDDIO + 1.6 V to 7.2 V
     - 40 mV
     - 0.01 V/us

The largest time step is 4 us, and each stretch moves one lattice step per
largest step, so a transient keeps one point per lattice point without an
operating point per stretch. Under ``ngbehavior=hsa`` every operating
point of this pad falls back to dynamic gmin stepping, at about 500
iterations and 5 s a point, and the first Newton attempt never converged, so
``noopiter`` skips it.

The lattice was chosen on 2 mV sweeps at ff_n40C_3v60 and ss_125C_3v00.
Linear interpolation across 4 mV in the knees departs from the 2 mV curve by
at most r = 0.117 (three-stated, ff -40 C, -0.494 V), across 40 mV far
outside the rails by at most 0.02, and across 20 mV elsewhere by at most
0.03. The reduction holds r <= 0.5 on the lattice, so up to about 0.12 of
the bench's margin lies between lattice points. The knees move with process
and temperature. At ff -40 C the stretches where a 20 mV step gives r above
0.05 were -0.63 V to -0.39 V and VDDIO + 0.51 V to VDDIO + 0.77 V, and at
ss 125 C -1.03 V to -0.59 V and VDDIO + 0.91 V to VDDIO + 1.2 V and beyond,
which is why the 20 mV stretch reaches VDDIO + 1.6 V.

The pad current on arrival at a pause exceeds the settled current in
proportion to the ramp rate. In an enabled-low ramp at tt 25 C and 1.65 V it
was 0.8 mA at 4 V/us, 69 uA at 0.4 V/us and 8 uA at 0.05 V/us, so no
stretch runs faster than 0.01 V/us. The ramp pauses for 200 ns at five
voltages (-0.9 VDDIO, -0.6 V, VDDIO/2, VDDIO + 0.6 V and 1.8 VDDIO). The
current on arrival less the current at the end of the pause is the ramp's
displacement current, which must stay below 10 uA in every state. Both
three-stated and enabled figures are reported per configuration and corner,
and the models command stops with the corner named when either is 10 uA or
more. Near 1 A the figure also holds the solver's tolerance. At ss 125 C and
5.4 V the three-stated current rose by 5.8 uA in the first 20 ns of the
pause at either 0.01 V/us or 0.005 V/us, which is reltol times the current
and not displacement.

Two solver settings differ from ngspice's defaults. Gear integration is used
because the trapezoidal rule rang at the step rate after the input buffer
switched (+-6 uA on alternate lattice points of a slow ramp at ss 125 C).
The three-stated sweeps run at ``reltol=1e-5``, because their two pad
currents differed by up to 15 uA at 28 mA with the default 1e-3 and by
9.1 uA at 1.3 A with 1e-4 (ss 125 C), against the 10 uA split limit. The
enabled sweeps run at ``reltol=1e-4``, as the bench does. At 1e-5 a 4 us step
of the strong enabled-low ramp at tt 25 C needed about 20 Newton iterations a
point and the ramp took 7.6 CPU minutes, against 3 iterations and 27 s for
its first 4 V at 1e-4.

4.3 Input trip points
---------------------

Vinl and Vinh of the models that receive are the pad voltages where IN
crosses VCCD/2 in the CMOS mode (IB_MODE_SEL = VTRIP_SEL = 0), measured at
each corner in the pullup configuration's three-stated state. The
three-stated sweep rises through the buffer's upper trip point and gives
Vinh. A run of its own takes the pad down from VDDIO + 0.2 V to -0.2 V at the
same rate (0.005 V/us, 4 us largest step) and gives Vinl. Both run at
``reltol=1e-5``. The falling trip was first taken from the enabled-high
sweep run downward at ``reltol=1e-4``, where the crossing fell between two
points 20 mV apart and read 14 mV above a second simulation at tt 25 C. A
ramp must cross once in its own sense and never against it, so a ramp that
stops inside the hysteresis window, or a glitch, stops the build. The figures
are the buffer's measured trip points, not guaranteed input levels. The
crossing is read between time points up to 20 mV of pad apart, so a figure
can be up to 10 mV off, which is the tests' bound against a second run at
0.05 V/us.

4.4 Clamp split and full subtraction
------------------------------------

The current that leaves through VSSIO, VSSIO_Q, VSSD and VSSA in the
three_stated_inp_dis sweep is [GND Clamp]. [POWER Clamp] is the in-use
three-stated pad current less [GND Clamp]. With the input buffer enabled, its
crossover current flows from VDDIO_Q to VSSD and never through the pad, so the
buffer is disabled for the split. The two three-stated pad currents must agree
within 10 uA at every voltage. The largest difference is reported, and the
models command stops when it is 10 uA or more.

[Pulldown] and [Pullup] are the enabled sweeps less both clamps of the same
configuration, over the whole range. Nothing is extrapolated, and the
pull-down current does not fold back at -Vcc. [Pullup] and [POWER Clamp] are
written against Vcc - V.

4.5 Table reduction
-------------------

A file holds three corners in its typ, min and max columns. Its ground
referenced tables share one voltage axis and its Vcc referenced tables share
another, each from -max(Vcc) to 2 max(Vcc). The breakpoints are chosen on the
sweep lattice so that the linear interpolation stays within r <= 0.5 at every
dense point of every column, for the enabled-low, enabled-high and
three-stated composites and for each of the four tables on its own, because a
simulator scales [Pulldown] and [Pullup] separately while the driver switches.
For a composite,

    r = max over V of |Isum(V) - Isweep(V)| / max(0.02 |Isweep(V)|, 100 uA),

and for a table the same with the table's own dense curve in place of the
sweep.

Where 100 rows cannot hold r <= 0.5 the best set is written and its r is
reported, and the bench decides.

A simulator sums the tables on the union of both axes' rows, where the
interpolation error of one axis changes between the rows of the other. A
composite that rises slowly at a large current can then fall between rows
while r stays well inside its bound. In the release build, the enabled-low
composite of gpiov2_pullup at ss_n40C_3v00 fell by 20.9 uA from 3.32 V to
3.424 V, against 0 uA in the dense sweep and the 10 uA bound of the
monotonic rule (section 9). After the breakpoints are chosen, each composite
of each column is therefore summed on the union as a simulator would sum it,
and where it falls by more than its dense curve does plus 2 uA, every union
point over the fall is added to both axes, so that the sum is exact there.
This repeats up to 40 rounds, and stops when an axis would pass 100 rows, in
which case the fall is left for the QA rule to report.

4.6 Models, columns and files
-----------------------------

The pad has four models, listed in the [Model Selector] order of the next
table. A file holds those that met the line rows at the corners of its
columns (section 11.5). The driver models reproduce all three sweeps of their configuration
(enabled low, enabled high and three-stated). The Input model adds the
enabled-high pull-up current to [POWER Clamp], so that its two clamps alone
reproduce the enabled-high sweep. An open-drain model with the pull-up in
[POWER Clamp] would count the pull-up while OUT = 0, when it is off, so the
pull-up configuration has an I/O model for its enabled sweeps instead.

.. list-table::
   :header-rows: 1

   * - Model
     - Model_type
     - Configuration
     - Tables
     - Enabled sweeps reproduced
   * - gpiov2_strong
     - 3-state, Enable Active-Low
     - strong
     - all four
     - low, high
   * - gpiov2_slow
     - 3-state, Enable Active-Low
     - slow
     - all four
     - low, high
   * - gpiov2_pullup
     - I/O, Enable Active-Low
     - pullup
     - all four, [Pullup] the resistive pull-up
     - low, high
   * - gpiov2_in_pullup
     - Input
     - pullup
     - [GND Clamp], [POWER Clamp] with the pull-up
     - high

The min and max columns are ranked once per file by the strong
configuration's drive strength, the sum of |[Pulldown]| and |[Pullup]| at
VDDIO/2, and that order holds for every model, table and keyword of the
file. A configuration that would rank the corners the other way is named in
the build report. Each model's tables take their own breakpoints, chosen
against the file's three columns together. CI writes gpiov2.ibs, whose
three corners it sweeps, and the single-corner file gpiov2_tt_025c.ibs,
whose three columns all hold tt_025C_3v30 and so need no ranking. The
release build writes all five files, listed below. Their names are lower
case, as the IBIS specification requires of [File Name].

   * - File
     - typ
     - Other columns
   * - gpiov2.ibs
     - tt_025C_3v30
     - ss_125C_3v00, ff_n40C_3v60
   * - gpiov2_n40c.ibs
     - tt_n40C_3v30
     - ss_n40C_3v00, ff_n40C_3v60
   * - gpiov2_025c.ibs
     - tt_025C_3v30
     - ss_025C_3v00, ff_025C_3v60
   * - gpiov2_125c.ibs
     - tt_125C_3v30
     - ss_125C_3v00, ff_125C_3v60
   * - gpiov2_tt_025c.ibs
     - tt_025C_3v30
     - tt_025C_3v30, tt_025C_3v30

4.7 Pull-up resistance
----------------------

The build report gives the pullup configuration's pull-up resistance at each
corner in two ways: VDDIO over the [Pullup] current at 0 V, and the slope
dV/dI of the [Pullup] curve at VDDIO/2 (the chord over VDDIO/2 +- 20 mV). The
tests compare the typical figure at 0 V with VDDIO over the difference of two
operating points (enabled high less three-stated, pad at 0 V), within 2 %.

5. C_comp
=========

C_comp is the pad capacitance with the driver off (OE_N = 1), measured once
per corner in the strong configuration as the charge into the pad over a
10 ns ramp from 0 V to VDDIO, less the static three-stated current at each
voltage, over the swing. Every model of the corner takes the same figure,
because OE_N = 1 turns every driver off whatever DM and SLOW are. The three
configurations gave the same figure within 2e-6 at ss 125 C and ff -40 C.
The kit netlist has no layout parasitics and gives its transistors no drain
or source area or perimeter, so C_comp leaves out the pad's metal and wiring
and the drain area and perimeter capacitance of the output drivers.

The tests compare the written typ figure with two second simulations at
tt 25 C. A transient with a 100 ns ramp must agree within 2 %. The average AC
capacitance at 1 MHz over seven biases from 0 V to VDDIO misses the plan's
5 % bound, because the small-signal figure leaves out the charge that the
input buffer draws through the pad as it switches. That comparison stays in
the tests as a listed miss and in ``signoff/pending`` as ``plan:ccomp_ac``.

6. Sign-off benches
===================

The benches ``iv_strong``, ``iv_slow`` and ``iv_pullup`` run once per corner
of the sign-off under its model header and netlist, one for each
configuration, so that a fault re-simulates only the configuration it
touches. Each ramps the pad downward at 0.0075 V/us on a lattice offset by
7 mV from the build's, so that no bench voltage is a swept or tabulated one,
and takes five operating points per enabled state. Each state is one
ngspice run, the ramp and then the operating points, and the states run
together as one-thread processes. A run holds about 0.55 GB, and four runs a
bench ran the machine out of memory when the sign-off started the benches
of several corners at once. For every model made from its configuration, and for
every built column that holds the corner, the read-back tables are summed
and compared with both, over -Vcc to 2Vcc. ``iv_pullup`` judges the
enabled-high sweep against gpiov2_pullup and gpiov2_in_pullup, and the
enabled-low sweep against gpiov2_pullup. The files judged are those whose
corners the build sweeps (gpiov2.ibs and gpiov2_tt_025c.ibs in CI, all
five with ``--release``) and their candidates files, so that the tables of
a model left out after a line miss stay judged. Each bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``iv_CONFIG.error_ratio``
     - worst r over models, files, columns, states and points (bound 1 at
       every corner, locked)
   * - ``iv_CONFIG.ramp_displacement_ua``
     - largest current change over the bench's pauses
   * - ``iv_CONFIG.dc_difference_ua``
     - largest difference between an operating point and the bench ramp at
       the same voltage
   * - ``iv_CONFIG.cpu_s``
     - CPU seconds of the bench's ngspice runs

A missing file, model or column, an unread line or a failed run fails the
bench. The V-t benches are described in section 10.3.

7. Planted faults
=================

Each fault is a patch in ``tests/faults/`` that the sign-off applies to a copy
of the project, and each must fail ``spec:iv_strong_typ`` or
``spec:vt_strong_typ``, the strong rows at tt_025C_3v30, so that the fault
re-simulates one corner. Every fault acts at
every corner. The pull-down fault's build sweeps only the strong enabled-low
ramp again at tt_025C_3v30 (``sweep --corner tt_025C_3v30 --ramp
strong.enabled_low``) and keeps every other stored sweep, because that ramp
is the one that the patched unit changes. The r that each gave is in
``reports/iv.md`` and, for the waveform swap, ``reports/vt.md``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch applies to
   * - skip the clamp subtraction
     - ``erpadcurves/iv.py``
   * - swap [Pullup] and [Pulldown]
     - ``erpadcurves/ibis/writer.py``
   * - currents in mA labelled as A
     - ``erpadcurves/ibis/writer.py``
   * - double the length of the transistor in sky130_fd_io__com_pddrvr_unit_2_5
     - the characteriser's copy of the netlist (``erpadcurves/sweep.py``)
   * - swap the rising and falling waveform tables
     - ``erpadcurves/ibis/writer.py``

8. s2ibis hybrid
================

The option ``--subtraction s2ibis`` writes the tables of the older
SPICE-to-IBIS route from the same sweeps, with no new simulation, to
``build/ibis/s2ibis/``. The scheme is the one that the s2ibis FAQ gives for
an I/O or 3-state pin, as quoted in "Serious s2ibis problem?" within
Re: Help, need feedback (IBIS reflector, 1996):

- [Pulldown] below 0 V is the enabled-low sweep less [GND Clamp].
- From 0 V to Vcc, both ends included, it is the enabled-low sweep as
  simulated, with the clamp currents left in.
- Above Vcc it is a straight line through the sweep points at Vcc and five
  sweep steps below Vcc (20 mV steps, so Vcc - 0.1 V).
- [Pullup] is made in the same way in Vcc - V, from the enabled-high sweep
  and [POWER Clamp]: subtracted where Vcc - V < 0, as simulated from
  Vcc - V = 0 to Vcc, and a line through Vcc - V = Vcc and five steps
  before it (pad 0 V and 0.1 V) beyond.

Only the driver tables change. The clamp tables, C_comp, the thresholds, the
Input model and the column order are those of the full-subtraction file, and
the file's [Notes] name the scheme. Full subtraction stays the default and is
the only scheme that the sign-off judges.

``build/reports/s2ibis.md`` gives, for every driver configuration, table and
corner, the largest difference of the hybrid from full subtraction over
-Vcc to 2Vcc with its voltage, and the r of the hybrid file's summed tables,
read back, against the enabled sweep, with the pad voltage where it is worst.
``build/plots/s2ibis_CORNER.png`` overlays both schemes. The figures of the
CI run are in ``reports/s2ibis.md``.

The tests check the hybrid of a synthetic driver with hand calculations.
The driver is 50 Ohm to ground or VCC, two clamp diodes and 5 Ohm of series
resistance from the pad to their shared node. The extended [Pulldown] at 2Vcc and the [Pulldown] at -Vcc, where the
GND clamp behind the series resistance folds the table to 1.6 % of the
driver's own current, are compared with the hand values to 1e-12, and the
extensions from four and six steps back differ from them.

9. QA rules
===========

The QA pass reads an .ibs file with the project's reader and applies the
rules below to every model and column, each column with its own Vcc from
[Voltage Range]. Composites are formed as a simulator would form them, on
the union of the breakpoints of their tables, over -Vcc to 2Vcc and only
where every table is defined. A clamp table that is absent counts as zero,
and a 3-state or I/O model without [Pulldown] and [Pullup] cannot be checked
and is an error. The reader rejects NA, so every row holds a value. The
bounds are the specification's.

.. list-table::
   :header-rows: 1

   * - Rule
     - Bound
     - Action named in the finding
   * - Composite monotonic
     - the enabled-low, enabled-high and three-stated composites never fall
       by more than 10 uA below an earlier value
     - Check the clamp split and the sweep convergence at those voltages.
   * - Current sanity
     - abs(I) <= 10 A in every table over -Vcc to 2Vcc, and abs(dV/dI) >=
       0.1 Ohm on every segment that overlaps that range
     - The diode or ESD device model lacks series resistance.
   * - Table range
     - every table reaches -Vcc and 2Vcc (as Vcc - V for [Pullup] and
       [POWER Clamp]) within 1 mV, in every column
     - The table stops short, and the simulator's extension rule will
       decide the curve there.
   * - Strength order
     - the corner order by abs([Pulldown]) at VDDIO/2 equals the order by
       abs([Pullup]) at VDDIO/2, pair by pair, ties excepted
     - The file's min and max columns are weakest and strongest for one
       driver only.

A finding names the file, model, column and its corner, table, voltage
range, the measured value, the bound and the action. ``python3 -m
erpadcurves qa FILE.ibs...`` prints the findings and exits 1 on a finding
and 2 on a file that it cannot read, whose error names the line.

The models command runs the pass on every file of both schemes that the
build holds and writes ``build/reports/qa.md``, and exits 0 on findings,
because the planted faults rebuild with that command and a build that stops
would not reach the bench that catches them. The QA gate is its own CI step
(``make qa-gate``). It fails on a finding of the full-subtraction files that
``signoff/pending`` does not hold as a row keyed
``qa:FILE:MODEL:COLUMN:TABLE:RULE`` whose reason contains ``measured`` and
the finding's measured value as printed, and on such a row that matches no
finding. ``make release`` runs the same gate on all four files, since the
temperature files are written only there. The hybrid files are reported and
never gated.

When a table stops short of -Vcc or 2Vcc, its range finding also gives the
current at the missed bound under the two rules by which simulators extend a
table (a line through the last two rows, and the last row held) and their
difference, so that the finding shows how much the shortfall matters.

9.1 Files from elsewhere
------------------------

``python3 -m erpadcurves qa FILE.ibs...`` reads a file with the tolerant
reading, which accepts what the I/O Buffer Information Specification allows
from Version 1.1 to 7.2, and applies the rules to every model whose type has
them. The build and the QA gate read the project's own files with the strict
reader, and ``--strict`` applies that reader to named files. Each file's
report names its components, its models by type, the rules applied to each
model, and every block or model that was passed over with the reason. Exit
codes are those of section 9, and a model or waveform of a judged type that
the rules cannot judge exits 2 like a file that cannot be read.

The tolerant reading keeps [Date], [Copyright], [Disclaimer], [Source] and
[Notes] as text wherever they stand, reads several [Component]s with their
[Package] and [Pin] tables (R_pin, L_pin and C_pin included) and any number
of [Model Selector]s, and takes the unit letters after a scale factor as
the specification does (1.5nS, 2.0pf, 50ohms). A text line of [Notes],
[Disclaimer], [Copyright] or [Source] may start with a bracket, and only a
keyword of the specification ends the text. NA in the min or max column of
C_comp, [Ramp], a range, a reference or a waveform takes the typ value.
In an I-V table NA follows the specification's usage rules for [Pulldown],
[Pullup], [GND Clamp] and [POWER Clamp] (I/O Buffer Information
Specification, Section 6): data is required in the typical column, NA may
stand for currents, and the first and last voltage points must be numbers.
A min or max column of NA alone takes typ. An NA between numbers of its
column, typ included, is interpolated in voltage from its neighbours in that
column, and the report notes each such column with the voltages. An NA at a
column's first or last row, or a typ column of NA alone, fails with its line
number and the passage. A model whose min and max columns are NA in every
I-V table is judged once, on typ, and the report says so. Waveform fixtures may carry C_fixture,
L_fixture and the _dut values, and V_fixture_min and V_fixture_max default
to V_fixture. A table written from its highest voltage down is reversed. A
[Submodel], [Test Data] or [Test Load] scope runs to the next [Model],
[Component] or top-level block, and a paired block such as [External Model]
runs to its end keyword, so that their tables never join a model. Every
such block is named in the report as skipped. An unknown keyword, a line
outside any keyword, a wrong column count or a number that cannot be read
still fails with its line number.

The rails of each column come from [Voltage Range] and the four reference
keywords. A Vcc-referenced table is read at Vref - Vpad, where Vref is its
[Pullup Reference] or [POWER Clamp Reference] where given and [Voltage Range]
otherwise, and a ground-referenced table at Vpad - Vref of its
[Pulldown Reference] or [GND Clamp Reference] (0 V where absent). The ECL
types reference both [Pulldown] and [Pullup] to the upper rail, as the
specification requires. Vcc of a table's span is the difference between its
own upper and lower rails, so an ECL model with [Voltage Range] 0 V and
[GND Clamp Reference] -3.3 V is judged over -3.3 V to 6.6 V of its table
voltages.

The rules by model type are given in the next table. The table rules (range,
current and resistance) apply to every table present.

.. list-table::
   :header-rows: 1

   * - Model_type
     - Tables required
     - Composites judged
   * - 3-state, I/O and their _ECL and _diff forms
     - [Pulldown], [Pullup]
     - enabled low, enabled high, three-stated
   * - Output, Output_ECL, Output_diff
     - [Pulldown], [Pullup]
     - enabled low, enabled high
   * - Open_drain, Open_sink and their I/O forms
     - [Pulldown]
     - enabled low, three-stated
   * - Open_source, I/O_open_source
     - [Pullup]
     - enabled high, three-stated
   * - Input, Input_ECL, Input_diff, Terminator
     - none
     - three-stated
   * - Series, Series_switch
     - not judged
     - not judged

Each composite is formed over the union of its tables' spans within -Vcc
to 2Vcc, so that the customary split of the clamps ([GND Clamp] up to Vcc,
[POWER Clamp] from Vcc) is judged. Where a table stops short of the union
it is extended in two ways, by its last row held and by a line through its
last two rows, as simulators do. A composite whose verdict is the same
under both is one ``monotonic`` result. Otherwise it is judged under each,
as ``monotonic_held`` and ``monotonic_line``, and a finding says whether the
fall appears under both rules or only one. The settled level of a waveform
is found on the same union, under both extension rules where a table stops
short, and the rule that gives the larger error is judged and named. A rule
that has fewer than two points to judge (a composite of one point within
-Vcc to 2Vcc, a table with no segment there) cannot be judged, is named, and
exits 2, and is never a pass.

Every range finding is kept. The report lists them after the other
findings, those whose two extension rules differ most first, and groups
apart those whose two rules give currents within 10 uA of each other at the
missed bound, the least current that the rules resolve, since there the
simulator's rule changes little. Each finding's figures share one SI
prefix.

The strength order is judged on models with both drivers, except the ECL
types, whose drivers both source current from the upper rail. Of the timing
data only [Ramp] is required of a driver from elsewhere, since the
specification makes waveforms optional. Each waveform's settled level is
judged as in section 10.4, with the composite that holds the pad once an
open-drain or open-source driver lets go where the edge releases it. A
waveform whose fixture gives a non-zero R_dut cannot be judged, because the
package resistance moves the settled level. A model whose type lacks a
required table, or a receiver without a clamp table, keeps the table rules
that can still run and cannot be judged otherwise, and a receiver whose
tables sit in [Add Submodel] is named with its submodels. Each of these is named in
the report and exits 2, and the other models of the file are still judged.

10. V-t tables
==============

10.1 Runs
---------

Each output model (gpiov2_strong, gpiov2_slow and gpiov2_pullup) has four
waveforms at every corner: rising and falling, into 50 Ohm to VSSIO and to
VDDIO. They come from one ngspice run a corner (``decks/vt_session.sp``),
separate from the I-V session and started beside it in the sweep command's
pool. Each run starts from the operating point with OUT at its first level,
holds it for 1 ns and switches OUT with a 100 ps ramp. The pad is enabled
(OE_N = 0, INP_DIS = 0), and the configuration pins are those of the I-V
sweeps. The transients use Gear integration at reltol 1e-5 and a largest
step of 1 ns. Every waveform starts at the 50 % point of OUT, the same
instant for both fixtures of an edge, and the table keeps the delay from
OUT to the pad's departure.

An IBIS waveform table has one time column for its typ, min and max columns,
so each model and edge runs to one fixed length at every corner, given
below. Each length is the one that held every waveform of the edge within
0.5 % of its swing over the last tenth at ss_125C_3v00, the slowest corner
probed (ss_n40C_3v00, ss_125C_3v00 and ff_125C_3v60 were run to 250 and
500 ns), with about a third added.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Rising window (ns)
     - Falling window (ns)
     - Needed at ss_125C_3v00 (ns)
   * - strong
     - 150
     - 190
     - 113, 141
   * - slow
     - 320
     - 420
     - 239, 314
   * - pullup
     - 40
     - 190
     - 5, 141

After the run every waveform must have settled on its own: over the last
tenth of its window it stays within 0.5 % of its swing of its last value.
A run that fails or a waveform that has not settled stops the build with
the deck and log named.

10.2 Tables and [Ramp]
----------------------

Each written table takes one time grid from the three waveforms of its
columns together. The candidates are the samples of all three, and each
segment is made as long as every waveform stays within 0.05 % of its own
swing (at least 20 uV) of the straight line, judged at each of its own
samples. The grid holds at most 1000 rows, and every value in the table is
the column's own waveform at that time, so no column is held or extended.
[Rising Waveform] and [Falling Waveform] carry R_fixture = 50 Ohm and the
fixture voltage of each column (0 V, or the column's own VDDIO as V_fixture,
V_fixture_min and V_fixture_max).

[Ramp] gives dV/dt_r from the rising waveform into the fixture to VSSIO and
dV/dt_f from the falling waveform into the fixture to VDDIO, each 0.6 of the
swing over the time from its 20 % to its 80 % point, with R_load = 50 Ohm.
The tests compare the typ values with a calculation from the written tables
and one written waveform with a separate run at a 20 ps largest step.

10.3 Sign-off benches
---------------------

The benches ``vt_strong``, ``vt_slow`` and ``vt_pullup`` run the four
edges of their configuration at each corner of the sign-off, under its model
header and netlist, as four one-thread processes in parallel, and compare
them with every built column that holds the corner, in the written files
and the candidates files. The figure
``vt_CONFIG.error_ratio`` is the worst of two ratios. The 20, 50 and 80 %
crossings of the fresh run's swing count against max(2 ps, 5 % of their
time from the OUT 50 % point), and every fresh sample after its 90 %
crossing counts against max(2 % of the swing, 20 mV), with the written
table interpolated linearly between its rows. The bound is 1 at every
corner. The planted fault ``swap_rising_falling`` swaps the two waveform
keywords in the writer and must fail ``spec:vt_strong_typ``.

10.4 Settled level
------------------

The QA pass holds the last point of every waveform to the DC solution of
the written I-V tables into the same fixture, within max(0.02 abs(I),
100 uA) times R_fixture, where I is the fixture current at that solution.
The solution is found on the composite of the final state (enabled high
after a rising edge, enabled low after a falling one), summed as in
section 9. Every 3-state, I/O and open-drain model must have [Ramp] and
rising and falling waveforms into both fixtures in every column, or the
pass reports it. Both rules join the QA gate.

10.5 Peer reader
----------------

pybis is not served by the package registry, so pyibis-ami's IBIS parser
(module ``pyibisami.ibis``) reads every file that the build writes, and
``build/reports/peer.md`` gives its verdict and every message it logs. The
report never stops the build, and a file that the parser rejects is listed
with its message. The parser does not read waveform tables, and it accepts
a misspelt keyword inside a [Model] and unknown letters after a number, as
two listed misses in ``tests/test_peer.py`` show.


11. Line simulation
===================

11.1 Solver
-----------

``erpadcurves/line/solver.py`` simulates one output model of a written .ibs
file, read back with the project's reader, through a series resistor Rs into
a lossless line (Z0, Td) and the receiver gpiov2_in_pullup of the same file
and column at the far end. The driver's current into the pad is

    I(V, t) = Ku(t) Ipu(Vcc - V) + Kd(t) Ipd(V) + Igc(V) + Ipc(Vcc - V) + C_comp dV/dt

Ku and Kd are solved sample by sample from the edge's two waveforms (50 Ohm
to VSSIO and to VDDIO) on the union of their time points, with each
waveform's C_comp current in its equation, and hold their first and last
values outside the table. The line carries V - Z0 I and V + Z0 I between
its ends with a delay of Td, and the step is Td/N with N the least whole
number that makes it at most 5 ps, so that delayed values fall on the grid.
Capacitors are integrated by the trapezoidal rule. The far end holds the
receiver's clamps (its pull-up is in [POWER Clamp]) and C_comp, and one of
an open end, Rt to Vt, or a capacitor to VSSIO. Each node is solved by
Newton iteration with bisection on a bracket as the fallback, and every
loop is limited by count. ``python3 -m erpadcurves line`` runs one case and
writes its near- and far-end waveforms as CSV and a plot under
``build/line/``.

The checks of the solver are given in the next table.

.. list-table::
   :header-rows: 1

   * - Check
     - Bound
     - Result
   * - Lattice diagram of a linear driver into an open line with Rs
     - 0.1 % of the swing at every sample
     - met
   * - Ku and Kd of a written linear driver with C_comp, whose fixture
       waveforms are its RC responses, and its near end on a matched line
     - 0.1 %
     - 1.3e-4 and 1.4e-5; the C_comp sign inverted gives 0.089 and C_comp
       doubled 0.045, each as a patch applied to a copy
   * - Fixture replay of every edge of gpiov2.ibs and its candidates file
       into its own two fixtures
     - the vt bench's bounds
     - worst ratio 0.080
   * - Step halved on L1 to L6, strong typ, both edges
     - 0.2 ps on the far-end crossing
     - 0.018 ps at most

11.2 Playback
-------------

``python3 -m erpadcurves playback FILE.ibs --model M --column C`` writes an
ngspice library of the driver's rising and falling subcircuits and of the
receiver, in which each I-V table is a B source whose current is a
piecewise-linear function of the pad voltage, Ku and Kd are PWL voltage
sources and C_comp is a capacitor. ngspice continues a pwl function past
its last points along its end segments, and every table of the project
spans -Vcc to 2Vcc, so a pad inside that span never uses the extension. The
bench plays the same subcircuits into ngspice's lossless T element, with a
5 ps largest step, and the README shows how a board deck includes them.

11.3 Transistor-level reference
-------------------------------

The reference is the prepared gpiov2 netlist, driving through Rs an ideal T
line into a second gpiov2 netlist in the pullup configuration (DM=010,
OE_N=0, OUT=1), which shares the supplies and static pins. One run holds
both edges of one model into one load, the falling edge starting at the end
of the rising window, and each edge is timed from the 50 % point of its own
OUT ramp. The six loads are those of ``config/line.toml``. The runs use
Gear integration at reltol 1e-5 with a 0.2 ns largest step, and the line
carries REL=100 and ABS=100, because its default breakpoint control
collapsed the step at the first breakpoint it delayed (Timestep too small at
2.0 ns on L1). On strong L1 at tt_025C_3v30 the lossless LTRA line gave the
same far-end crossings within 0.7 ps and peaks within 1.1 mV. Each edge's
window, set per model in ``config/line.toml``, must leave the far end within
2 % of its swing over its last tenth, and a run that has not settled fails.

The figures follow the locked rows. The far-end 50 % level is the midpoint
of the transistor-level far end's settled levels before and after the
edge, and the solver and the playback are judged at the same level. A
crossing counts against max(2 ps, 5 % of its time from the instant the
driving pad first moves by 1 % of VDDIO in the edge's own direction), so
that the 60 mV rise of a falling pad from pre-driver coupling does not start
the bound early. The far-end maximum and minimum after the crossing count
against max(50 mV, 5 % of the transistor-level peak's excursion from the
far end's settled level), so that a model that loses a 100 mV overshoot
scores 2.

The benches bergeron and playback judge the same runs. In CI they judge
the push-pull (3-state) output models of the written files, and in the
release every output model of the written files, so the runs are those of
the judged models only. The first bench to start simulates them through a
pool of three processes (about 1.05 GB each) and the other waits on a lock
and reads them. A bench with no output model to judge at its corner fails
and prints no figure. ``python3 -m erpadcurves.line.bench CORNER...`` runs
both outside the sign-off on the kit's model library, and with
``--candidates`` judges the left-out models of the candidates files
instead. reports/bergeron.md gives the figures.

11.4 Slow-slew driver
---------------------

The slow-slew driver turns on in two stages. Into 50 Ohm to VSSIO its
rising edge stays near 0.27 V from 2 ns to about 12 ns and passes half its
swing only at 34 ns (tt_025C_3v30). Into 50 Ohm to VDDIO its falling edge
stays near 3.05 V as long, where the solved Kd holds 0.065 of the full
pull-down. A partly driven stage does
not follow that fraction of the full stage's I-V curve at other pad
voltages, so on a line, where the pad leaves the fixture's voltage within a
round trip, the model drives harder than the transistors. At tt_025C_3v30
the model's far end crosses 1.9 ns early on L1 falling (crossing ratio
5.1), and the strong model stays inside both bounds on every load. A
two-waveform IBIS driver cannot carry this behaviour, so gpiov2_slow misses
the line rows at every corner that was run and is left out of every file
(section 11.5). At ss_125C_3v00 the strong model misses the crossing figure
on L3 falling as well (ratio 3.9), where the far end pauses just above the
50 % level and the model's pause lies 55 mV lower, and at ff_n40C_3v60 it
misses the peak figure on L1 rising (an overshoot 78 mV too high, ratio
1.6) and L5 falling (ratio 1.4).

11.5 Written files and left-out models
--------------------------------------

The line rows bind. An output model is written into a file only when each
of its columns met every locked line row at that column's corner in the last
run that measured it, and it is never written with NA in a column, because a
simulator reads NA as the typical value. The Input model gpiov2_in_pullup has
no line rows of its own. On the line it met them only as the receiver of
gpiov2_strong at tt_025C_3v30, and every file says so beside the list of
left-out models. ``config/ibis.toml`` records each
line run (corner, models and commit) and each miss as a ``left_out`` entry
with the row, the worst figure, its load and edge, and the commit of the
run. A model with an entry is left out of every file that holds the entry's
corner. A model that missed at every corner at which it was run is left out
of every file, because its miss does not follow the corner. A corner with
no run yet, as the release corners other than those of gpiov2.ibs, is
written and is judged by the release sign-off, whose rows bind at all eight
corners besides tt_025C_3v30.

Each left-out model is written in full, with every column, to a file of the
same name in ``build/ibis/candidates/``, together with the Input models that
serve as the line runs' receivers. The iv and vt benches judge the columns
of the written files and of the candidates, so the tables of a left-out
model stay judged. The QA gate, the strict reader and the peer report cover
the candidates and the single-corner file as well. The header of every file
names the models left out of it, with the entry of each.

Each entry stands on ``signoff/pending`` as
``plan:left_out:MODEL:CORNER``, and its text begins with the entry's row,
figure, load, edge and commit. ``tests/test_left_out.py`` holds the two lists
to each other and fails on a missing, extra or garbled row. The entries
follow the runs. CI measures tt_025C_3v30 on every run, where a miss of a
written model fails CI, and the release run measures the other corners and
replaces their entries.
