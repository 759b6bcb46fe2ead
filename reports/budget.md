# CI budget

## 1. Run

The figures come from one CI run, `CI=true bash .ci/run` with an empty HOME in a clean clone of commit 919f530, with a read-only copy of the shared folder beside it, on the 8-core machine of this project. CPU minutes are the ngspice processes' own user and system time, read from each run (the sweep command's printout and the bench's `cpu_s` figure). Each run is single-threaded (`num_threads=1`).

## 2. Stages

The wall time of each stage of .ci/run is given below.

| Stage | Wall time (s) |
|---|---|
| install | 34 |
| models (netlist, nine corner sessions, IBIS files) | 607 |
| tests | 58 |
| signoff (lock, spec 275 s, faults 982 s) | 1258 |
| total | 1957 |

## 3. Against the plan

The next table sets the measured CPU minutes against the plan's estimate for the stages that are built. The stages of the plan that are not built yet are listed in signoff/pending.

| CI stage | Plan (CPU min) | Measured (CPU min) | Note |
|---|---|---|---|
| Build I-V, nine corners | 50 | 56.7 | one session of four ramps and the C_comp transient per corner |
| Build V-t and C_comp, typ, min, max | 20 | not built | C_comp is measured inside the I-V sessions at all nine corners |
| Build Liberty sample, typ | 40 | not built | |
| iv benches, nine corners | 35 | 22.6 | iv_strong only, two downward ramps and ten operating points per corner |
| vt benches, typ, min, max | 20 | not built | |
| bergeron bench, typ | 20 | not built | |
| Liberty sign-off | 60 | not applicable | no Liberty is written yet |
| Faults | 50 | 95.5 | four faults, each re-running iv_strong at nine corners, and one corner re-simulated for the pull-down fault |
| Tests | not planned | not read | pytest, with three ngspice runs of the pad, 58 s of wall time |

The built stages took 56.7 + 22.6 + 95.5 = 175 CPU minutes of ngspice, against 135 in the plan for the same stages. The sessions ran from 5.4 to 9.2 CPU minutes each (tt_n40C_3v30 the longest). The sweep's ramp runs at 0.01 V/us, and the number of time steps does not grow as the ramp slows, because each stretch's largest step is one lattice step of the ramp. The faults cost more than planned because each re-runs the bench at all nine corners (22 to 23 CPU minutes a fault), and the pull-down fault re-simulates one corner (5.5 CPU minutes) before its bench.

## 4. Margin

The run took 33 of the 60 minutes that CI allows. The sign-off's fault stage is the largest share, because every fault re-runs the bench at all nine corners. On a 2-core machine the same work would take about three times as long and would not fit, so a move to such a machine must first shrink the CI sample.
