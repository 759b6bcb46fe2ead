# CI budget

## 1. Runs

The CI figures come from one run, `CI=true bash .ci/run` with an empty HOME in a clean clone of commit f46f628, with a read-only copy of the shared folder beside it, on the 8-core machine of this project, with nothing else running. The release figures come from `make release` and `signoff run signoff/gpiov2_release.toml` in a clean clone of commit e194dde (sweeps and models) and f46f628 (sign-off, whose benches then ran one process per state), with the shared folder beside it. The release sweeps ran beside another CI run, so their wall times and CPU minutes are inflated, as section 6 shows. CPU minutes are ngspice's own user and system time: a session's from the process, a ramp's from the marks that each deck writes from /proc (ngspice's "Total analysis time" is wall time), and a bench's from its processes.

## 2. CI stages

The wall time of each stage of .ci/run is given below.

| Stage | Wall time (s) |
|---|---|
| install | 46 |
| models (netlist, three corner sessions, gpiov2.ibs) | 1061 |
| tests (571 and one listed miss, five second simulations among them) | 193 |
| signoff (lock, spec 352 s, faults 187 s) | 541 |
| total | 1841 |

The s2ibis-style hybrid and the QA rules add no simulation. The hybrid is written from the stored sweeps within the models stage, and the QA gate is a stage of its own. The CI run of commit 7069348, the same way in a clean clone, took the times below. Its corner sessions took 12.5 to 14.6 CPU minutes, less than in the run above on the same decks, which shows how much the machine's own speed varies between runs.

| Stage | Wall time (s) |
|---|---|
| install | 43 |
| models (netlist, three corner sessions, gpiov2.ibs and its hybrid) | 899 |
| qa (QA gate on gpiov2.ibs) | 1 |
| tests (658 and one listed miss) | 201 |
| signoff (lock, spec 275 s, faults 134 s) | 410 |
| total | 1554 |

The V-t tables add one ngspice run a corner to the build, three vt benches and one fault. The CI run of commit d95cfc9, the same way in a clean clone, took the times below. The V-t runs (10.4 to 12.3 CPU minutes) ran beside the corner sessions (12.3 to 14.7 CPU minutes) on the cores that the sessions leave, so the models stage grew by 9 s. The tests grew by the second simulation of a waveform (50 s) and the new tests. The sign-off grew by the vt benches (36 CPU minutes over three corners, section 5) and the swap fault. The projection of the plan (section 11 of the architecture) gave 36 CPU minutes to each of the V-t build and the vt benches, and they took 33.6 and 37.8.

| Stage | Wall time (s) |
|---|---|
| install (now with pyibis-ami and its dependencies) | 53 |
| models (netlist, three corner sessions and three V-t runs, gpiov2.ibs and its hybrid) | 908 |
| qa (QA gate on gpiov2.ibs) | 1 |
| tests (829 and three listed misses) | 268 |
| signoff (lock, spec 490 s, faults 165 s) | 656 |
| total | 1886 |

The sign-off runs several benches at once, and the vt benches run four processes each, so 30 ngspice processes ran together at the peak and took 16.4 GB of the 23 GB.

## 3. Corner session

Each CI corner is one single-threaded ngspice session of twelve sweeps (three configurations in four states), one C_comp transient and one falling trip-point run. The target was at most 8 CPU minutes at every corner.

| Corner | Session (CPU min) | Netlist and models (s) | strong (s) | slow (s) | pullup (s) | C_comp (s) | Trip run (s) |
|---|---|---|---|---|---|---|---|
| tt_025C_3v30 | 15.7 | 15.0 | 267 | 295 | 253 | 60.0 | 50.7 |
| ss_125C_3v00 | 14.9 | 15.0 | 242 | 282 | 252 | 58.3 | 43.3 |
| ff_n40C_3v60 | 17.3 | 15.9 | 277 | 323 | 315 | 60.1 | 47.9 |

The target is missed at every corner, by 7.3 CPU minutes at ff_n40C_3v60. The machine ran slower in this run than earlier in the day. The C_comp transient, whose deck did not change, took 33 to 43 s in the first CI-sample build of the present lattice (commit 0830bc4, three sessions alone on the machine), where the whole single-transient session took 8.1 to 8.8 CPU minutes, and 58 to 60 s here. Side by side on the same machine, a sweep of two transients cost about one operating point (5 s) more than a sweep of one (63 and 55 s against 55 and 59 s for the strong three-stated and enabled-low sweeps at ff_n40C_3v60). The miss stands on signoff/pending as plan:budget_session.

## 4. Where a session's time went

Each step below was measured single-threaded at the corner named, and the figures set the present method. The strong-only session of the previous build took 5.4 to 11 CPU minutes for four sweeps, and a three-configuration session at that rate projected to 22 CPU minutes at ff_n40C_3v60.

| Step | Measured | Outcome |
|---|---|---|
| Five transients a sweep, each from its own operating point, 2 mV knees, 20 mV elsewhere (ff_n40C_3v60, strong) | 81 s a sweep | the previous method |
| Operating point under hsa | about 500 iterations of dynamic gmin stepping, 4.6 to 8.6 s, at every start voltage | the first Newton attempt never converged; `noopiter` saves about 100 iterations (1.2 to 1.5 s); itl1 = 400 and 1000 cost 300 and 1100 more iterations; gminsteps = 1 changed nothing |
| One transient a sweep, same lattice (ff_n40C_3v60) | 55 s a sweep | 32 % less |
| 2 mV knee stretches | 1000 of 1471 points | 4 mV through the knees (interpolation r at most 0.117 against the 2 mV curve) and 40 mV far outside the rails |
| Present lattice, one transient (ff_n40C_3v60, ss_125C_3v00, tt_025C_3v30) | 26 to 55 s a sweep, 8.1 to 8.8 CPU min a session | before the split fix below |
| Enabled-high stretch from -0.2 V to 3.5 V | 16.3 s against 19.9 s for enabled low (ff_n40C_3v60, per-stretch profile) | the threefold cost was not seen at this corner |
| reltol 1e-5 against 1e-4 on the enabled sweeps | 2 % at ff_n40C_3v60; at tt_025C_3v30 the strong enabled-low sweep took 7.6 CPU min at 1e-5 (20 Newton iterations a point) | enabled sweeps at 1e-4 |
| Gear integration | kept | the trapezoidal rule rang after the input buffer switched |
| C_comp in each configuration | 3 runs of 30 to 43 s, equal within 2e-6 | one run a corner |
| Trip points from a round trip at 0.1 V/us | 43 to 57 s | the rising point from the sweep, the falling one from a run of 12 to 32 s |
| Two transients a sweep from an operating point at -1.2 V | about 5 s more a sweep | needed for the 10 uA split limit (section 4.2 of the method) |

## 5. Benches

Each bench runs one ngspice process per enabled state, the ramp and then the five DC points, both states in parallel. The target was 1 CPU minute a configuration and corner.

| Bench and corner | CPU (min) | Netlist and models (s) | Ramps (s) | DC points (s) |
|---|---|---|---|---|
| iv_strong tt_025C_3v30 | 2.88 | 5.4, 5.8 | 69.8, 60.9 | 15.1, 15.1 |
| iv_strong ss_125C_3v00 | 3.33 | 5.0, 5.5 | 90.8, 66.2 | 16.1, 15.2 |
| iv_strong ff_n40C_3v60 | 4.28 | 5.0, 6.2 | 79.7, 78.2 | 50.9, 36.3 |
| iv_slow tt_025C_3v30 | 3.33 | 5.3, 5.5 | 68.6, 94.1 | 14.2, 11.2 |
| iv_slow ss_125C_3v00 | 2.98 | 5.4, 5.7 | 68.3, 67.8 | 16.2, 14.5 |
| iv_slow ff_n40C_3v60 | 3.66 | 5.3, 5.5 | 70.9, 66.7 | 35.2, 35.4 |
| iv_pullup tt_025C_3v30 | 2.87 | 5.7, 5.7 | 67.9, 63.1 | 15.1, 14.2 |
| iv_pullup ss_125C_3v00 | 2.88 | 6.0, 5.7 | 60.8, 67.2 | 18.5, 14.1 |
| iv_pullup ff_n40C_3v60 | 4.51 | 4.5, 5.3 | 88.9, 73.1 | 63.5, 34.8 |

Each pair gives the enabled-low and the enabled-high run.

The target is missed at every corner, by 1.9 to 3.5 CPU minutes. The downward ramp, about 950 points under the sign-off's model header, takes most of it, at about 20 ms a Newton iteration against 13 to 15 ms in the build's sessions. The five true DC points of a state take 11 to 64 s, because every operating point under hsa falls back to dynamic gmin stepping (about 600 iterations a point). A `.dc` sweep through the same five voltages took the same 2974 iterations as five operating points, and the options tried on the sessions' operating points (itl1, gminsteps) did not help. Four runs a bench, ramp and DC points apart, ended sooner but ran the machine out of memory when the sign-off started several benches at once. The miss stands on signoff/pending as plan:budget_bench.

The vt benches of the CI run of commit d95cfc9 run the four edges of their configuration at once, one process each. The plan gave them no target of their own, and reports/vt.md lists their CPU by corner.

| Bench | CPU at the three CI corners (min) |
|---|---|
| vt_strong | 4.24, 4.18, 4.98 |
| vt_slow | 4.60, 4.38, 5.25 |
| vt_pullup | 3.55, 3.14, 3.45 |

## 6. Release build

The release build sweeps all nine corners at once on eight cores. Its sessions ran beside a CI run and took 11.0 to 13.0 CPU minutes and 16.6 to 18.7 minutes of wall time, so CPU time itself grows by about a third when twelve sessions share eight cores. The nine V-t runs of the release build, started together after those sessions, took 9.2 to 11.8 CPU minutes and 10.8 to 13.7 minutes of wall time. `make release` starts the V-t runs in the same pool as the sessions, nine at a time, as sessions end, so the whole build is about the longest session and the longest V-t run end to end, near 30 minutes. The release sign-off with the vt benches ran alone: its spec check took 1372 s for 54 bench runs and its faults 194 s.

## 7. Margin

The CI run of commit d95cfc9 took 31.4 of the 60 minutes that CI allows and of the 45 minutes that the V-t part was to stay within. The corner sessions (14.8 minutes of wall time) stay the critical path of the build, with the V-t runs beside them. The sign-off's benches and faults now take 11 minutes, and the tests 4.5. The V-t part joined CI although the session and bench targets, which the plan set as the condition for adding V-t and Liberty, are still missed (plan:budget_session, plan:budget_bench), because the measured run fits. The Liberty sample and its sign-off cannot be added on the same terms: at the plan's guess of 100 CPU minutes for them, the run would reach about 45 minutes, so the targets must be met, or the CI sample shrunk, before that part joins CI.

## 8. QA of files from elsewhere

The tolerant reading, the rules by model type and the count limits on the search loops add no simulation. The CI run of commit 9b38f50, `CI=true bash .ci/run` with an empty HOME in a clean clone with a read-only copy of the shared folder beside it, passed in the times below (995 tests and three listed misses, SIGNOFF PASS). Up to four single-threaded ngspice runs of the line bench's first probes ran beside it on the same machine, so its stages are slower than the machine gives alone.

| Stage | Wall time (s) |
|---|---|
| install | 43 |
| models (three corner sessions of 10.4 to 13.3 CPU minutes, three V-t runs of 8.4 to 10.5) | 838 |
| qa | 0 |
| tests (995 and three listed misses; the tolerant fuzz adds about 6 s) | 245 |
| signoff (lock, spec 501 s, faults 182 s) | 684 |
| total | 1810 |

## 9. Line simulation

The solver, the playback and their tests add no transistor-level simulation to CI: the tests play the strong edges of six loads back in ngspice (about 5 s) and run the solver's hand cases and fixture replay (about 15 s). The transistor-level reference of the benches bergeron and playback is not in CI, because the models miss its rows, the slow-slew model at every corner and the strong model at ss_125C_3v00 and ff_n40C_3v60 (reports/bergeron.md). Its runs were measured outside the sign-off, eight single-threaded ngspice processes at once, with the windows of config/line.toml at commit 18a1be3.

| Corner | Twelve runs (CPU min) | Strong run (CPU s) | Slow run (CPU s) |
|---|---|---|---|
| tt_025C_3v30 | 89.7 | 315 to 456 | 370 to 559 |
| ss_125C_3v00 | 82.3 | 252 to 391 | 358 to 567 |
| ff_n40C_3v60 | 107.2 | 421 to 510 | 567 to 657 |

A two-pad run peaked at 1.03 GB. Through the pool of four that config/line.toml sets, one corner takes about 22 minutes of wall time, against the 75 CPU minutes and 10 minutes beside the other benches of the projection in the architecture, section 11, so the cost must fall before the benches join CI (sections 3 and 5 of reports/bergeron.md).

The CI run of commit e324048, the same way with nothing else running, passed in the times below (1217 tests and three listed misses, SIGNOFF PASS). The machine ran slower than in the run of section 8: its corner sessions took 13.4 to 16.1 CPU minutes and 15.4 to 18.1 minutes of wall time, and its V-t runs 10.8 to 13.3 CPU minutes.

| Stage | Wall time (s) |
|---|---|
| install | 55 |
| models | 1111 |
| qa | 1 |
| tests (1217 and three listed misses; the solver, playback and line bench tests took about 37 s of them in the work tree) | 381 |
| signoff (lock, spec 634 s, faults 232 s) | 868 |
| total | 2416 |

## 10. Line rows in CI

The line rows bind in CI from commit 53348d0 on. The bench bergeron judges gpiov2_strong of gpiov2_tt_025c.ibs at tt_025C_3v30 on L1 to L6, six two-pad runs through a pool of three, and the bench playback judges the same runs. The CI run of commit 02b1304, `CI=true bash .ci/run` with an empty HOME in a clean clone with a read-only copy of the shared folder beside it and nothing else running, passed in the times below (SIGNOFF PASS, spec 12 of 12, faults 5 of 5, 1279 tests and six listed misses). The machine ran fast that day: its V-t runs took 4.2 to 5.0 CPU minutes, against 10.8 to 13.3 in the run of section 9.

| Stage | Wall time (s) |
|---|---|
| install | 28 |
| models | 408 |
| qa | 1 |
| tests | 191 |
| signoff (lock, spec 549 s, faults 77 s) | 627 |
| total | 1255 |

The six transistor-level runs took 112 to 183 CPU s each and 875 CPU s together, and the solver and playback judgements about 2 CPU s. The used memory of the machine, sampled from /proc/meminfo every 2 s through the whole run, peaked at 16.0 GiB (17.2 GB) while 30 ngspice processes ran, against the 20 GB that the plan allows the sign-off.

A first CI run of commit b9d75dc passed in 1568 s (sign-off 952 s, spec 877 s) with the same peak of 16.0 GiB, but both line benches made their own six runs: the sign-off heads each bench's netlist wrapper with a comment naming the bench, and the key of the shared runs hashed the whole text. The key now leaves out comment lines (commit 02b1304), and the second bench reads the first one's runs.

Outside CI, gpiov2_pullup was run on L1 to L6 at the three CI corners (4271 CPU s for 18 runs, 152 to 321 s a run, 1.03 GiB peak a run) and gpiov2_strong at tt_025C_3v30 with three settings and one extra load (reports/bergeron.md, sections 7 to 9). None of these runs is in CI.
