# I-V models of the three configurations

## 1. Runs

The figures come from two runs on the 8-core machine of this project, each in a clean clone with a read-only copy of the shared folder beside it. Both sign-offs ended in SIGNOFF PASS, and neither had a row to take from signoff/pending.

| Run | Commit | Commands | Corners | Verdict |
|---|---|---|---|---|
| release | e194dde (sweeps, models), f46f628 (sign-off) | `make release`, then `signoff run signoff/gpiov2_release.toml` | all nine, four files | SIGNOFF PASS (lock, spec 760 s, faults 217 s) |
| CI | f46f628 | `CI=true bash .ci/run` with an empty HOME | the three of gpiov2.ibs | SIGNOFF PASS (lock, spec 352 s, faults 187 s), 571 tests passed and one listed miss |

Between the two release commits only the bench's run layout changed (one ngspice process per state instead of two), which leaves the models and the stored sweeps alone.

## 2. Sign-off benches, release

Each bench judges every enabled sweep of its configuration, ramped downward at 0.0075 V/us on a lattice offset by 7 mV from the build's and at five true DC points, against every written column that holds its corner in every file. The bound on error_ratio is 1 at every corner.

| Corner | iv_strong | iv_slow | iv_pullup | Worst of the three at |
|---|---|---|---|---|
| tt_025C_3v30 | 0.476 | 0.476 | 0.497 | gpiov2_025c.ibs gpiov2_in_pullup typ, enabled high, 3.895 V |
| ss_125C_3v00 | 0.499 | 0.499 | 0.500 | gpiov2_125c.ibs gpiov2_in_pullup min, enabled high, 3.315 V |
| ff_n40C_3v60 | 0.492 | 0.491 | 0.503 | gpiov2.ibs gpiov2_pullup max, enabled low, 0.027 V |
| tt_n40C_3v30 | 0.475 | 0.475 | 0.532 | gpiov2_n40c.ibs gpiov2_in_pullup typ, enabled high, 3.895 V |
| tt_125C_3v30 | 0.490 | 0.490 | 0.505 | gpiov2_125c.ibs gpiov2_pullup typ, enabled high, -1.227 V |
| ss_n40C_3v00 | 0.499 | 0.500 | 0.499 | gpiov2_n40c.ibs gpiov2_slow min, enabled high, 2.567 V |
| ss_025C_3v00 | 0.498 | 0.498 | 0.510 | gpiov2_025c.ibs gpiov2_pullup min, enabled low, 0.067 V |
| ff_025C_3v60 | 0.496 | 0.496 | 0.495 | gpiov2_025c.ibs gpiov2_strong max, enabled high, 1.487 V |
| ff_125C_3v60 | 0.500 | 0.500 | 0.495 | gpiov2_125c.ibs gpiov2_strong max, enabled high, 0.987 V |

The worst ratio of the release is 0.532, gpiov2_in_pullup at tt_n40C_3v30 and 3.895 V, inside the upper clamp knee, where interpolation across the 4 mV lattice can add up to about 0.12 to the reduction's 0.5 (method, section 4.2). The bench's ramp displacement stayed below 13.1 uA and its DC points within 13.3 uA of its ramp at every corner. Those two figures are printed for the record and carry no bound.

## 3. Sign-off benches, CI

The CI sample judges gpiov2.ibs alone at its three corners.

| Corner | iv_strong | iv_slow | iv_pullup | Worst at | Ramp displacement (uA) | DC difference (uA) |
|---|---|---|---|---|---|---|
| tt_025C_3v30 | 0.476 | 0.476 | 0.495 | gpiov2_pullup typ, enabled high, 3.847 V | 6.56 | 7.01 |
| ss_125C_3v00 | 0.499 | 0.499 | 0.497 | gpiov2_strong min, enabled high, 2.567 V | 13.04 | 5.78 |
| ff_n40C_3v60 | 0.492 | 0.491 | 0.503 | gpiov2_pullup max, enabled low, 0.027 V | 4.40 | 13.30 |

## 4. Files

The reduction holds r <= 0.5 on every dense point of every column, for each composite that a model must reproduce and for each table on its own. The rows of the ground-referenced and Vcc-referenced axes of each model, from the release build, are listed below.

| File | gpiov2_strong | gpiov2_slow | gpiov2_pullup | gpiov2_in_pullup | Worst read-back r |
|---|---|---|---|---|---|
| gpiov2.ibs | 64 / 57 | 64 / 57 | 64 / 48 | 50 / 48 | 0.500 |
| gpiov2_n40c.ibs | 40 / 36 | 40 / 36 | 40 / 27 | 23 / 28 | 0.500 |
| gpiov2_025c.ibs | 45 / 35 | 45 / 35 | 43 / 25 | 30 / 25 | 0.500 |
| gpiov2_125c.ibs | 48 / 37 | 48 / 37 | 47 / 30 | 32 / 29 | 0.500 |

Min and max are ranked by the strong configuration's drive strength, |[Pulldown]| plus |[Pullup]| at VDDIO/2. The slow and pullup configurations rank every file's corners in the same order, so no file reports a configuration ranked otherwise. The strengths are given below in mA, typ / min / max.

| File | strong | slow | pullup |
|---|---|---|---|
| gpiov2.ibs | 99.4 / 64.6 / 137.4 | 99.4 / 64.6 / 137.4 | 70.2 / 45.1 / 95.8 |
| gpiov2_n40c.ibs | 114.0 / 91.6 / 137.4 | 114.0 / 91.6 / 137.4 | 80.6 / 65.7 / 95.8 |
| gpiov2_025c.ibs | 99.4 / 79.5 / 120.4 | 99.4 / 79.5 / 120.4 | 70.2 / 56.8 / 84.1 |
| gpiov2_125c.ibs | 81.0 / 64.6 / 98.5 | 81.0 / 64.6 / 98.5 | 56.2 / 45.1 / 67.8 |

The strong and slow drivers carry the same DC current. SLOW changes the pre-driver's edge rate and not the output devices.

## 5. Corners

The release build's figures of each corner are given below. The pull-up resistance is VDDIO over the [Pullup] current of gpiov2_pullup at 0 V and the slope dV/dI at VDDIO/2. Vinh and Vinl are the pad voltages where IN crosses VCCD/2 in the CMOS mode. The largest split difference and displacement are taken over the three configurations, against the method's 10 uA limits.

| Corner | C_comp (pF) | Pull-up at 0 V (kOhm) | Pull-up slope (kOhm) | Vinh (V) | Vinl (V) | Split difference (uA) | Displacement, three-stated / enabled (uA) |
|---|---|---|---|---|---|---|---|
| tt_025C_3v30 | 0.6151 | 4.787 | 4.787 | 1.908 | 1.313 | 1.17 | 1.10 / 3.81 |
| ss_125C_3v00 | 0.6119 | 5.453 | 5.453 | 1.778 | 1.238 | 0.05 | 5.76 / 5.86 |
| ff_n40C_3v60 | 0.6242 | 4.375 | 4.375 | 2.017 | 1.381 | 2.39 | 0.00 / 4.06 |
| tt_n40C_3v30 | 0.6127 | 4.510 | 4.510 | 1.901 | 1.317 | 1.93 | 0.01 / 4.05 |
| tt_125C_3v30 | 0.6231 | 5.277 | 5.277 | 1.901 | 1.315 | 0.00 | 0.10 / 4.40 |
| ss_n40C_3v00 | 0.6019 | 4.656 | 4.656 | 1.780 | 1.247 | 1.61 | 0.01 / 4.57 |
| ss_025C_3v00 | 0.6043 | 4.945 | 4.945 | 1.780 | 1.243 | 0.03 | 1.37 / 4.50 |
| ff_025C_3v60 | 0.6265 | 4.643 | 4.643 | 2.021 | 1.393 | 0.30 | 0.01 / 4.06 |
| ff_125C_3v60 | 0.6351 | 5.115 | 5.115 | 2.021 | 1.407 | 0.05 | 0.01 / 3.83 |

The pull-up is a resistor to within 1e-5, since both of its figures agree to four digits. Every session ran at its corner's temperature and its run report names the model library section and files it used. The CPU minutes of the sessions are in reports/budget.md.

## 6. Planted faults

Each fault is a patch in tests/faults/ that the sign-off applies to a copy of the project, rebuilds and judges with spec:iv_strong_typ at tt_025C_3v30. All four were caught in both runs.

| Fault | r, CI | r, release | Plan's expectation |
|---|---|---|---|
| skip the clamp subtraction | 49.58 | 49.58 | about 50 at -Vcc |
| swap [Pullup] and [Pulldown] | 206.2 | 206.6 | far above 1 |
| currents in mA labelled as A | 5.03e4 | 5.04e4 | of order 1e4 |
| double the length of the pull-down unit | 23.59 | 23.59 | about 25 |

## 7. Second simulations

Each written figure that the sign-off does not re-simulate is compared at one point with a separate ngspice run of the transistor netlist at tt_025C_3v30, in tests/test_second_simulation.py. The figures below come from `pytest -s tests/test_second_simulation.py` run on the CI run's build afterwards.

| Figure | Written | Second simulation | Difference | Bound |
|---|---|---|---|---|
| [Pulldown] typ at 1.65 V | 69.320 mA | 69.871 mA (enabled-low less three-stated operating points) | -0.79 % | 2 % |
| C_comp typ | 0.6151 pF | 0.6146 pF (charge over swing of a 100 ns ramp) | +0.08 % | 2 % |
| C_comp typ | 0.6151 pF | 0.5776 pF (AC capacitance at 1 MHz, average over seven biases) | +6.5 % | 5 %, missed |
| Pull-up at 0 V, typ | 4.7880 kOhm | 4.7875 kOhm (VDDIO over enabled-high less three-stated operating points at 0 V) | +0.01 % | 2 % |
| Vinh typ | 1.9080 V | 1.9029 V (pad ramp at 0.05 V/us, 200 ns steps) | +5.1 mV | 10 mV |
| Vinl typ | 1.3128 V | 1.3104 V (the same run, falling) | +2.4 mV | 10 mV |

The AC comparison misses because the small-signal figure leaves out the charge that the input buffer draws through the pad as it switches. It stays in the tests as a listed miss and in signoff/pending as plan:ccomp_ac.
