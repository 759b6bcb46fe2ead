# iv_strong: I-V models of the strong push-pull configuration

## 1. Run

Every figure below comes from one CI run, `CI=true bash .ci/run` with an empty HOME in a clean clone of commit 919f530, with a read-only copy of the shared folder beside it, on the 8-core machine of this project, except for section 6, which was run on that run's build afterwards as `build/venv/bin/python -m pytest -s tests/test_second_simulation.py`. The sign-off ended in SIGNOFF PASS.

## 2. Sign-off bench

The bench `iv_strong` ramps the pad downward at 0.0075 V/us on a lattice offset by 7 mV from the build's, and takes five operating points per enabled state, under the sign-off's model header and netlist. It judges every written column that holds its corner. The locked bound on the error ratio is 1 at every corner.

| Corner | error_ratio | Worst at | Columns judged | ramp_displacement_ua | dc_difference_ua | Bench CPU (min) |
|---|---|---|---|---|---|---|
| tt_025C_3v30 | 0.496 | gpiov2_025c.ibs typ, enabled high, 3.733 V | 2 | 4.15 | 2.03 | 2.3 |
| ss_125C_3v00 | 0.507 | gpiov2.ibs min, enabled high, 2.627 V | 2 | 5.40 | 7.63 | 2.9 |
| ff_n40C_3v60 | 0.500 | gpiov2_n40c.ibs max, enabled high, 1.167 V | 2 | 5.47 | 4.44 | 4.2 |
| tt_n40C_3v30 | 0.491 | gpiov2_n40c.ibs typ, enabled high, 4.329 V | 1 | 4.08 | 4.89 | 2.0 |
| tt_125C_3v30 | 0.467 | gpiov2_125c.ibs typ, enabled high, 5.587 V | 1 | 4.80 | 2.26 | 2.1 |
| ss_n40C_3v00 | 0.497 | gpiov2_n40c.ibs min, enabled low, 2.427 V | 1 | 3.37 | 2.39 | 2.0 |
| ss_025C_3v00 | 0.524 | gpiov2_025c.ibs min, enabled low, 0.067 V | 1 | 3.87 | 3.76 | 2.1 |
| ff_025C_3v60 | 0.497 | gpiov2_025c.ibs max, enabled high, 2.107 V | 1 | 2.79 | 4.21 | 2.4 |
| ff_125C_3v60 | 0.501 | gpiov2_125c.ibs max, enabled high, 0.887 V | 1 | 5.14 | 2.94 | 2.6 |

tt_025C_3v30, ss_125C_3v00 and ff_n40C_3v60 are judged in gpiov2.ibs and in their temperature file, and the worst of the two is given.

## 3. Files

The reduction holds r <= 0.5 on every dense point of every column, for the three composites and for each table on its own. The rows of the ground-referenced and Vcc-referenced axes are listed below, with the drive strength that ranked the columns (|[Pulldown]| plus |[Pullup]| at VDDIO/2).

| File | typ | min | max | Rows, V axis | Rows, Vcc - V axis | Worst read-back r | Strength typ / min / max (mA) |
|---|---|---|---|---|---|---|---|
| gpiov2.ibs | tt_025C_3v30 | ss_125C_3v00 | ff_n40C_3v60 | 64 | 55 | 0.500 | 99.4 / 64.6 / 137.4 |
| gpiov2_n40c.ibs | tt_n40C_3v30 | ss_n40C_3v00 | ff_n40C_3v60 | 39 | 35 | 0.500 | 114.0 / 91.6 / 137.4 |
| gpiov2_025c.ibs | tt_025C_3v30 | ss_025C_3v00 | ff_025C_3v60 | 43 | 34 | 0.500 | 99.4 / 79.5 / 120.4 |
| gpiov2_125c.ibs | tt_125C_3v30 | ss_125C_3v00 | ff_125C_3v60 | 46 | 37 | 0.500 | 81.0 / 64.6 / 98.5 |

## 4. Corner sessions

Each corner is one single-threaded ngspice session of four ramps and the C_comp transient, all nine started at once on eight cores. The split difference and both displacement figures must stay below 10 uA, and the models command stops when one does not.

| Corner | Split difference (uA) | Displacement, three-stated (uA) | Displacement, enabled (uA) | C_comp (pF) | Session CPU (min) |
|---|---|---|---|---|---|
| tt_025C_3v30 | 1.31 | 0.28 | 3.58 | 0.6150 | 5.8 |
| ss_125C_3v00 | 4.74 | 0.73 | 4.15 | 0.6119 | 6.4 |
| ff_n40C_3v60 | 1.57 | 0.15 | 2.94 | 0.6242 | 7.4 |
| tt_n40C_3v30 | 1.76 | 0.19 | 3.41 | 0.6126 | 9.2 |
| tt_125C_3v30 | 3.63 | 0.38 | 3.67 | 0.6230 | 5.7 |
| ss_n40C_3v00 | 1.75 | 0.24 | 4.08 | 0.6018 | 5.5 |
| ss_025C_3v00 | 1.14 | 0.38 | 4.18 | 0.6043 | 5.4 |
| ff_025C_3v60 | 1.74 | 0.22 | 3.31 | 0.6265 | 5.6 |
| ff_125C_3v60 | 4.56 | 0.01 | 3.55 | 0.6350 | 5.7 |

Every session ran at its corner's temperature, and its run report names the model library section and files it used.

## 5. Planted faults

Each fault is a patch in tests/faults/ that the sign-off applies to a copy of the project, rebuilds and judges with spec:iv_strong at all nine corners. All four were caught. The pull-down fault re-simulates only tt_025C_3v30 with the patched netlist copy, so only that corner can fail.

| Fault | Worst r | Where | Corners over 1 | Plan's expectation |
|---|---|---|---|---|
| skip the clamp subtraction | 49.7 | ss_125C_3v00, gpiov2.ibs min, enabled high, -2.987 V | 9 of 9 | about 50 at -Vcc |
| swap [Pullup] and [Pulldown] | 216 | ss_n40C_3v00, gpiov2_n40c.ibs min, enabled high, 2.807 V | 9 of 9 | far above 1 |
| currents in mA labelled as A | 5.05e4 | tt_025C_3v30, gpiov2_025c.ibs typ, enabled high, 3.733 V | 9 of 9 | of order 1e4 |
| double the length of the pull-down unit | 23.5 | tt_025C_3v30, gpiov2.ibs typ, enabled low, 0.067 V | 1 of 9 | about 25 |

The mA fault writes every current a thousand times too large, where the plan expected too small, because the patch writes the mA value with the unit of A.

## 6. Second simulations

Each written figure that the sign-off does not re-simulate is compared at one point with a separate ngspice run of the transistor netlist at tt_025C_3v30, in tests/test_second_simulation.py.

| Figure | Written | Second simulation | Difference | Bound |
|---|---|---|---|---|
| [Pulldown] typ at 1.65 V | 69.415 mA | 69.871 mA (enabled-low less three-stated operating points) | -0.65 % | 2 % |
| C_comp typ | 0.6150 pF | 0.6146 pF (charge over swing of a 100 ns ramp) | +0.07 % | 2 % |
| C_comp typ | 0.6150 pF | 0.5776 pF (AC capacitance at 1 MHz, average over seven biases) | +6.5 % | 5 %, missed |

The AC comparison misses because the small-signal figure leaves out the charge that the input buffer draws through the pad as it switches. It stays in the tests as a listed miss and in signoff/pending as plan:ccomp_ac.
