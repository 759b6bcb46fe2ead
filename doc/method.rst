==============================
erpadcurves I-V method, gpiov2
==============================

1. Design
=========

erpadcurves builds the I-V part of the IBIS models of the sky130_fd_io GPIO pad
(sky130_fd_io__top_gpiov2) from the kit's transistor netlist. One ngspice
session per corner sweeps the pad in four states. The sweeps are split into
clamp and driver currents by full subtraction, reduced to at most 100 rows per
table and written to four .ibs files. The files are read back by the project's
own parser before any figure is computed from them, and the sign-off bench
``iv_strong`` judges them against fresh runs of the sign-off's own netlist.

The flow has four stages.

.. list-table::
   :header-rows: 1

   * - Stage
     - Command
     - Output
   * - Netlist
     - ``python3 -m erpadcurves netlist``
     - ``build/netlist/sky130_fd_io__top_gpiov2.spice``
   * - Sweep
     - ``python3 -m erpadcurves sweep``
     - ``build/runs/strong/CORNER/`` (sweeps.npz, report.json, deck and log)
   * - Models
     - ``python3 -m erpadcurves models``
     - ``build/ibis/*.ibs``, ``build/reports/iv_strong.md``, ``build/plots/``
   * - Sign-off
     - ``signoff run signoff/gpiov2.toml``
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

4. Sweeps
=========

4.1 States
----------

The pins are held as in the next table. OUT, OE_N, INP_DIS and DM are
VCCD-domain levels.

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

The strong configuration has DM[2:0] = 110 and SLOW = 0. The other pins are
listed in ``config/pad.toml``. The model is written as Model_type 3-state with
Enable Active-Low, because the driver is enabled by OE_N low.

4.2 Ramp
--------

The pad is ramped from -4.2 V to 7.2 V, which holds -Vcc to 2Vcc of every
column in a file whose Vcc lies between 3.0 V and 3.6 V. The lattice steps
2 mV from -1.2 V to -0.2 V and from VDDIO + 0.2 V to VDDIO + 1.2 V, and 20 mV
elsewhere. At tt 25 C the stretches where a 20 mV step gives r above 0.1 were
-0.75 V to -0.53 V and VDDIO + 0.69 V to VDDIO + 0.93 V, well inside the fine
stretches.

The ramp is quasi-static at 0.01 V/us. The pad current on arrival at a pause
exceeds the settled current in proportion to the ramp rate. In an enabled-low
ramp at tt 25 C and 1.65 V it was 0.8 mA at 4 V/us, 69 uA at 0.4 V/us and
8 uA at 0.05 V/us, and the same in a run at reltol = 1e-4, so it is a lag of
the circuit and not solver noise. At 0.02 V/us the enabled ramps still
reached 8.8 uA at ss 125 C against the 10 uA limit, so the rate was halved. Each lattice stretch is a transient of its
own, started from its operating point, with a largest step of one lattice
step of the ramp (200 ns in the fine stretches, 2 us in the coarse ones). A
slower ramp therefore costs no more steps. The sweep values on the lattice
are read along the ramp between simulated points that lie at most one
lattice step apart.

The ramp pauses for 200 ns at five voltages. The current on arrival less the
current at the end of the pause is the ramp's displacement current, which
must stay below 10 uA in every state. Both three-stated and enabled figures
are reported per corner, and the models command stops with the corner named
when either is 10 uA or more.

Two solver settings differ from ngspice's defaults. Gear integration is used
because the trapezoidal rule rang at the step rate after the input buffer
switched (+-6 uA on alternate lattice points of a slow ramp at ss 125 C). The
relative tolerance of the sweeps is 1e-5 because the two three-stated sweeps
differed by up to 15 uA at 28 mA with the default 1e-3 and by 9.1 uA at 1.3 A
with 1e-4 (ss 125 C), against the 10 uA split limit. At 1e-5 the difference
was 2.3 uA and the run took 15 % longer. The bench runs at 1e-4.

4.3 Clamp split and full subtraction
------------------------------------

The current that leaves through VSSIO, VSSIO_Q, VSSD and VSSA in the
three_stated_inp_dis sweep is [GND Clamp]. [POWER Clamp] is the in-use
three-stated pad current less [GND Clamp]. With the input buffer enabled, its
crossover current flows from VDDIO_Q to VSSD and never through the pad, so the
buffer is disabled for the split. The two three-stated pad currents must agree
within 10 uA at every voltage. The largest difference is reported, and the
models command stops when it is 10 uA or more.

[Pulldown] and [Pullup] are the enabled sweeps less both clamps, over the
whole range. Nothing is extrapolated, and the pull-down current does not fold
back at -Vcc. [Pullup] and [POWER Clamp] are written against Vcc - V.

4.4 Table reduction
-------------------

A file holds three corners in its typ, min and max columns. Its ground
referenced tables share one voltage axis and its Vcc referenced tables share
another, each from -max(Vcc) to 2 max(Vcc). The breakpoints are chosen on the
2 mV lattice so that the linear interpolation stays within r <= 0.5 at every
dense point of every column, for the enabled-low, enabled-high and
three-stated composites and for each of the four tables on its own, because a
simulator scales [Pulldown] and [Pullup] separately while the driver switches.
For a composite,

    r = max over V of |Isum(V) - Isweep(V)| / max(0.02 |Isweep(V)|, 100 uA),

and for a table the same with the table's own dense curve in place of the
sweep.

Where 100 rows cannot hold r <= 0.5 the best set is written and its r is
reported, and the bench decides.

4.5 Columns and files
---------------------

The min and max columns are ranked once per file by drive strength, the sum of
|[Pulldown]| and |[Pullup]| at VDDIO/2, and that order holds for every table of
the file. The files are listed below. Their names are lower case, as the IBIS
specification requires of [File Name].

.. list-table::
   :header-rows: 1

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

5. C_comp
=========

C_comp is the pad capacitance with the driver off (OE_N = 1), measured as the
charge into the pad over a 10 ns ramp from 0 V to VDDIO, less the static
three-stated current at each voltage, over the swing. The netlist has no
layout parasitics, so the figure is the devices' own.

The tests compare the written typ figure with two second simulations at
tt 25 C. A transient with a 100 ns ramp must agree within 2 %. The average AC
capacitance at 1 MHz over seven biases from 0 V to VDDIO misses the plan's
5 % bound, because the small-signal figure leaves out the charge that the
input buffer draws through the pad as it switches. That comparison stays in
the tests as a listed miss and in ``signoff/pending`` as ``plan:ccomp_ac``.

6. Sign-off bench
=================

The bench ``iv_strong`` runs once per corner under the sign-off's model header
and netlist. It ramps the pad downward at 0.0075 V/us on a lattice offset by 7 mV
from the build's, so that no bench voltage is a swept or tabulated one, and
takes five operating points per enabled state. For every written column that
holds the corner, in every file, the read-back tables are summed and compared
with both, over -Vcc to 2Vcc. It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``iv_strong.error_ratio``
     - worst r over files, columns, states and points (bound 1 at every
       corner, locked)
   * - ``iv_strong.ramp_displacement_ua``
     - largest current change over the bench's pauses
   * - ``iv_strong.dc_difference_ua``
     - largest difference between an operating point and the bench ramp at
       the same voltage

A missing file or column, an unread line or a failed run fails the bench.

7. Planted faults
=================

Each fault is a patch in ``tests/faults/`` that the sign-off applies to a copy
of the project, and each must fail ``spec:iv_strong``. The r that each gave is
in ``reports/iv_strong.md``.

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
