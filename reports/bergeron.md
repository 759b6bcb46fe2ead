# Line simulation against the transistor level

## 1. Written columns

The line rows bind, so a model is written only into files whose corners it met them at (the method, section 11.5). The entries of config/ibis.toml and the runs behind them are given in the next table. Each figure is the worst of its corner, and the solver and the playback agreed to within 0.001 on every ratio.

| Model | Corner | Row | Figure | Load and edge | Edges that miss | Run |
|---|---|---|---|---|---|---|
| gpiov2_strong | ss_125C_3v00 | bergeron_crossing_release | 3.92 | L3 falling | 1 of 12 | 18a1be3 |
| gpiov2_strong | ff_n40C_3v60 | bergeron_peak_release | 1.55 | L1 rising | 2 of 12 | 18a1be3 |
| gpiov2_slow | tt_025C_3v30 | bergeron_crossing | 5.14 | L1 falling | 7 of 12 | 18a1be3 |
| gpiov2_slow | ss_125C_3v00 | bergeron_crossing_release | 7.80 | L4 falling | 7 of 12 | 18a1be3 |
| gpiov2_slow | ff_n40C_3v60 | bergeron_crossing_release | 9.41 | L4 falling | 7 of 12 | 18a1be3 |
| gpiov2_pullup | tt_025C_3v30 | bergeron_crossing | 9.18 | L5 falling | 2 of 12 | ca1d8ae |
| gpiov2_pullup | ss_125C_3v00 | bergeron_crossing_release | 27.9 | L5 falling | 9 of 12 | ca1d8ae |
| gpiov2_pullup | ff_n40C_3v60 | bergeron_crossing_release | 5.22 | L5 falling | 2 of 12 | ca1d8ae |

gpiov2_slow and gpiov2_pullup missed at every corner that was run, so both are left out of every file. gpiov2_strong is left out of every file with a column at ss_125C_3v00 or ff_n40C_3v60. The written output columns and the run behind each are listed below. gpiov2_in_pullup, the Input model, is written to every file and has no line row of its own, because it is the receiver of every run.

| File | Output model | Columns | Run behind them |
|---|---|---|---|
| gpiov2_tt_025c.ibs | gpiov2_strong | tt_025C_3v30 in all three | the CI bench bergeron of every CI run (section 10), and outside CI the runs of 18a1be3 and ca1d8ae (section 8) |
| gpiov2_025c.ibs (release) | gpiov2_strong | tt_025C_3v30 typ, ss_025C_3v00 min, ff_025C_3v60 max | typ as above; min and max not run yet, so no release is cut (signoff/pending, plan:release) |
| gpiov2.ibs, gpiov2_n40c.ibs, gpiov2_125c.ibs | none | | |

## 2. Runs

The transistor-level runs are the decks that the line bench (then erpadcurves/linebench.py, now erpadcurves/line/bench.py) writes at commit 18a1be3 (config/line.toml: Gear at reltol 1e-5, 0.2 ns largest step, windows of 80 ns for each strong edge and 160 ns for each slow edge), run under the sign-off's model header of the corner, eight single-threaded ngspice processes at once, outside the sign-off. Each run holds both edges of one model into one load. The solver and the playback were then judged against those runs by the same code as the benches bergeron and playback (`judged_runs`), on build/ibis/gpiov2.ibs and the prepared netlist of a `make models` build at commit 27092c6, the same files as those of the CI run of commit 9b38f50 (compared byte for byte). `python3 -m erpadcurves.line.bench CORNER` repeats the whole with the kit's model library and writes one plot a load (transistor level, solver and playback far ends) to build/line/plots/. The ss_125C_3v00 and ff_n40C_3v60 columns are in section 5, gpiov2_pullup in section 7.

## 3. Figures at tt_025C_3v30

A crossing ratio is the far-end crossing error over max(2 ps, 5 % of the transistor-level crossing's time from the driving pad's departure), and a peak ratio is the worse of the maximum and minimum errors after the crossing over max(50 mV, 5 % of the transistor-level peak's excursion from the settled level). Crossing times are from the 50 % point of OUT. A ratio above 1 misses the locked row.

| Model | Load | Edge | Transistor crossing (ns) | Solver crossing (ns) | Max, transistor / solver (V) | Min, transistor / solver (V) | Solver crossing ratio | Solver peak ratio | Playback crossing ratio | Playback peak ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| strong | L1 | rising | 3.651 | 3.642 | 3.402 / 3.424 | 1.653 / 1.653 | 0.082 | 0.441 | 0.082 | 0.441 |
| strong | L1 | falling | 3.849 | 3.814 | 1.654 / 1.654 | -0.342 / -0.379 | 0.299 | 0.739 | 0.299 | 0.739 |
| strong | L2 | rising | 3.348 | 3.314 | 3.300 / 3.300 | 1.659 / 1.659 | 0.328 | 0.002 | 0.328 | 0.002 |
| strong | L2 | falling | 3.927 | 3.923 | 1.659 / 1.659 | 0.018 / 0.018 | 0.033 | 0.005 | 0.033 | 0.005 |
| strong | L3 | rising | 4.649 | 4.617 | 3.300 / 3.302 | 1.665 / 1.665 | 0.190 | 0.044 | 0.190 | 0.044 |
| strong | L3 | falling | 4.769 | 4.708 | 1.665 / 1.665 | -0.203 / -0.189 | 0.371 | 0.266 | 0.371 | 0.266 |
| strong | L4 | rising | 2.602 | 2.610 | 2.849 / 2.849 | 1.510 / 1.510 | 0.094 | 0.006 | 0.094 | 0.006 |
| strong | L4 | falling | 3.368 | 3.305 | 1.511 / 1.511 | 0.174 / 0.177 | 0.503 | 0.052 | 0.503 | 0.052 |
| strong | L5 | rising | 4.349 | 4.365 | 1.739 / 1.743 | 0.873 / 0.873 | 0.116 | 0.085 | 0.116 | 0.085 |
| strong | L5 | falling | 2.463 | 2.471 | 0.873 / 0.873 | -0.003 / 0.006 | 0.097 | 0.172 | 0.097 | 0.171 |
| strong | L6 | rising | 3.537 | 3.506 | 3.309 / 3.314 | 1.661 / 1.661 | 0.273 | 0.104 | 0.273 | 0.104 |
| strong | L6 | falling | 3.763 | 3.695 | 1.661 / 1.661 | -0.080 / -0.088 | 0.602 | 0.163 | 0.602 | 0.163 |
| slow | L1 | rising | 6.967 | 6.891 | 3.300 / 3.300 | 1.653 / 1.653 | 0.270 | 0.005 | 0.270 | 0.005 |
| slow | L1 | falling | 9.028 | 7.099 | 1.654 / 1.654 | 0.007 / 0.008 | 5.136 | 0.008 | 5.136 | 0.008 |
| slow | L2 | rising | 6.397 | 5.497 | 3.300 / 3.300 | 1.659 / 1.659 | 3.537 | 0.005 | 3.537 | 0.005 |
| slow | L2 | falling | 7.635 | 6.536 | 1.659 / 1.659 | 0.018 / 0.018 | 3.591 | 0.008 | 3.591 | 0.008 |
| slow | L3 | rising | 11.887 | 11.686 | 3.300 / 3.300 | 1.665 / 1.665 | 0.378 | 0.006 | 0.378 | 0.006 |
| slow | L3 | falling | 14.493 | 12.026 | 1.692 / 1.665 | 0.030 / 0.030 | 3.801 | 0.324 | 3.801 | 0.324 |
| slow | L4 | rising | 2.602 | 2.610 | 2.851 / 2.851 | 1.511 / 1.511 | 0.096 | 0.001 | 0.096 | 0.001 |
| slow | L4 | falling | 4.687 | 4.143 | 1.513 / 1.513 | 0.174 / 0.177 | 2.856 | 0.051 | 2.856 | 0.051 |
| slow | L5 | rising | 35.322 | 34.932 | 1.746 / 1.749 | 0.876 / 0.876 | 0.230 | 0.065 | 0.230 | 0.065 |
| slow | L5 | falling | 2.464 | 2.470 | 0.876 / 0.876 | 0.006 / 0.006 | 0.073 | 0.007 | 0.073 | 0.007 |
| slow | L6 | rising | 6.353 | 6.085 | 3.300 / 3.300 | 1.661 / 1.661 | 1.054 | 0.006 | 1.054 | 0.006 |
| slow | L6 | falling | 8.018 | 6.479 | 1.661 / 1.661 | 0.022 / 0.023 | 4.729 | 0.008 | 4.729 | 0.008 |

The strong model meets both figures on every load and edge, worst crossing ratio 0.602 (L6 falling) and worst peak ratio 0.739 (L1 falling, whose undershoot the model puts 37 mV deeper). The slow-slew model misses the crossing figure on seven of its twelve edges, worst 5.14 (L1 falling, 1.93 ns early). Its model drives harder than the transistors once the pad leaves the fixture's voltage, because its two-stage turn-on holds the driver partly on for about 10 ns and a partly driven stage does not follow a fraction of the full stage's I-V curve (the method, section 11.4). The peaks of the slow edges are met.

The solver and the playback agree within 0.2 ps on every crossing and 0.1 mV on every peak of these 24 edges (the resolution of the printed figures), inside the 1 % or 1 ps and 1 % or 10 mV of the architecture, section 8. tests/test_linebench.py holds the same comparison on the six loads for the strong edges.

## 4. Cost

The next table gives the CPU time of each transistor-level run at tt_025C_3v30 (eight at once on eight cores). One run of two pads peaked at 1.03 GB (`/usr/bin/time` on strong L1).

| Model | L1 | L2 | L3 | L4 | L5 | L6 |
|---|---|---|---|---|---|---|
| strong (s) | 407 | 384 | 456 | 423 | 315 | 419 |
| slow (s) | 543 | 500 | 559 | 482 | 370 | 523 |

The twelve runs of one corner take 90 CPU minutes, about 22 minutes of wall time through a pool of four, against the 75 CPU minutes and 10 minutes of the projection in the architecture, section 11. About 80 s of each run is the operating point of two pads under hsa. At tt_025C_3v30 the windows are longer than the 2 % settling needs, and section 5 gives the windows that all three corners need. The solver takes about a second a case and the playback 10.6 CPU s for all 24.

## 5. Extreme corners

The same runs at ss_125C_3v00, judged on the min column of gpiov2.ibs, gave the figures below.

| Model | Load | Edge | Transistor crossing (ns) | Solver crossing (ns) | Max, transistor / solver (V) | Min, transistor / solver (V) | Solver crossing ratio | Solver peak ratio | Playback crossing ratio | Playback peak ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| strong | L1 | rising | 5.147 | 5.135 | 3.000 / 2.998 | 1.504 / 1.504 | 0.074 | 0.033 | 0.074 | 0.033 |
| strong | L1 | falling | 5.579 | 5.526 | 1.505 / 1.505 | -0.057 / -0.052 | 0.308 | 0.107 | 0.308 | 0.107 |
| strong | L2 | rising | 4.928 | 4.942 | 3.000 / 2.997 | 1.508 / 1.508 | 0.092 | 0.062 | 0.092 | 0.062 |
| strong | L2 | falling | 5.340 | 5.270 | 1.509 / 1.509 | 0.018 / 0.017 | 0.457 | 0.021 | 0.457 | 0.021 |
| strong | L3 | rising | 6.143 | 6.096 | 3.000 / 2.996 | 1.513 / 1.513 | 0.217 | 0.079 | 0.217 | 0.079 |
| strong | L3 | falling | 8.017 | 6.871 | 1.514 / 1.535 | -0.052 / -0.031 | 3.919 | 0.430 | 3.919 | 0.430 |
| strong | L4 | rising | 3.274 | 3.295 | 2.454 / 2.454 | 1.344 / 1.344 | 0.201 | 0.013 | 0.201 | 0.013 |
| strong | L4 | falling | 4.487 | 4.438 | 1.352 / 1.352 | 0.250 / 0.255 | 0.303 | 0.098 | 0.303 | 0.098 |
| strong | L5 | rising | 5.732 | 5.755 | 1.232 / 1.234 | 0.620 / 0.620 | 0.131 | 0.046 | 0.131 | 0.046 |
| strong | L5 | falling | 2.818 | 2.839 | 0.620 / 0.620 | 0.007 / 0.007 | 0.245 | 0.005 | 0.245 | 0.005 |
| strong | L6 | rising | 4.938 | 4.927 | 3.000 / 2.997 | 1.510 / 1.510 | 0.068 | 0.068 | 0.068 | 0.068 |
| strong | L6 | falling | 5.213 | 5.144 | 1.511 / 1.511 | 0.015 / 0.020 | 0.454 | 0.099 | 0.454 | 0.099 |
| slow | L1 | rising | 9.535 | 7.805 | 3.000 / 2.998 | 1.504 / 1.504 | 4.501 | 0.049 | 4.501 | 0.049 |
| slow | L1 | falling | 11.825 | 9.891 | 1.505 / 1.505 | 0.011 / 0.010 | 4.010 | 0.006 | 4.010 | 0.006 |
| slow | L2 | rising | 8.118 | 7.277 | 3.000 / 2.997 | 1.508 / 1.508 | 2.706 | 0.064 | 2.706 | 0.064 |
| slow | L2 | falling | 10.248 | 8.744 | 1.509 / 1.509 | 0.019 / 0.018 | 3.774 | 0.019 | 3.774 | 0.019 |
| slow | L3 | rising | 13.002 | 12.714 | 3.000 / 2.996 | 1.513 / 1.513 | 0.514 | 0.081 | 0.514 | 0.081 |
| slow | L3 | falling | 17.230 | 16.741 | 1.514 / 1.514 | 0.029 / 0.027 | 0.649 | 0.035 | 0.649 | 0.035 |
| slow | L4 | rising | 3.271 | 3.294 | 2.448 / 2.448 | 1.341 / 1.341 | 0.224 | 0.001 | 0.224 | 0.001 |
| slow | L4 | falling | 6.880 | 4.662 | 1.359 / 1.359 | 0.270 / 0.282 | 7.797 | 0.238 | 7.797 | 0.238 |
| slow | L5 | rising | 61.016 | 60.659 | 1.217 / 1.218 | 0.612 / 0.612 | 0.121 | 0.014 | 0.122 | 0.014 |
| slow | L5 | falling | 2.817 | 2.842 | 0.613 / 0.613 | 0.008 / 0.008 | 0.292 | 0.000 | 0.292 | 0.000 |
| slow | L6 | rising | 7.783 | 7.153 | 3.000 / 2.996 | 1.496 / 1.510 | 2.102 | 0.184 | 2.102 | 0.184 |
| slow | L6 | falling | 10.397 | 8.867 | 1.511 / 1.511 | 0.022 / 0.021 | 3.719 | 0.025 | 3.719 | 0.025 |

At ss_125C_3v00 the strong model also misses the crossing figure once, on L3 falling (ratio 3.92). The transistor-level far end pauses between 1.56 V and 1.59 V from 6.8 ns to 7.8 ns, just above the 1.51 V level, while the model's pause lies about 55 mV lower, at 1.50 V to 1.53 V, so that the model passes the level at the start of the pause and the transistors only after it. After the pause the model also falls faster, by up to 260 mV at 9 ns. The slow model misses on seven of its twelve edges, worst 7.80 (L4 falling). Solver and playback agree within 0.1 ps and 0.1 mV.

The same runs at ff_n40C_3v60, judged on the max column of gpiov2.ibs, gave the figures below.

| Model | Load | Edge | Transistor crossing (ns) | Solver crossing (ns) | Max, transistor / solver (V) | Min, transistor / solver (V) | Solver crossing ratio | Solver peak ratio | Playback crossing ratio | Playback peak ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| strong | L1 | rising | 2.898 | 2.895 | 3.883 / 3.961 | 1.803 / 1.803 | 0.030 | 1.554 | 0.030 | 1.554 |
| strong | L1 | falling | 2.957 | 2.953 | 1.803 / 1.803 | -0.482 / -0.487 | 0.048 | 0.113 | 0.048 | 0.114 |
| strong | L2 | rising | 2.610 | 2.602 | 3.600 / 3.599 | 1.809 / 1.809 | 0.098 | 0.018 | 0.099 | 0.018 |
| strong | L2 | falling | 2.870 | 2.850 | 1.809 / 1.809 | -0.029 / -0.002 | 0.226 | 0.541 | 0.226 | 0.541 |
| strong | L3 | rising | 3.906 | 3.886 | 3.629 / 3.618 | 1.817 / 1.817 | 0.136 | 0.213 | 0.136 | 0.213 |
| strong | L3 | falling | 3.946 | 3.918 | 1.817 / 1.817 | -0.482 / -0.476 | 0.195 | 0.113 | 0.195 | 0.113 |
| strong | L4 | rising | 2.213 | 2.216 | 3.222 / 3.221 | 1.679 / 1.679 | 0.034 | 0.021 | 0.034 | 0.021 |
| strong | L4 | falling | 2.706 | 2.630 | 1.680 / 1.680 | 0.138 / 0.139 | 0.748 | 0.026 | 0.748 | 0.026 |
| strong | L5 | rising | 3.592 | 3.606 | 2.256 / 2.248 | 1.131 / 1.131 | 0.118 | 0.156 | 0.118 | 0.156 |
| strong | L5 | falling | 2.255 | 2.259 | 1.131 / 1.131 | -0.140 / -0.070 | 0.041 | 1.403 | 0.041 | 1.403 |
| strong | L6 | rising | 2.763 | 2.740 | 3.698 / 3.693 | 1.812 / 1.812 | 0.251 | 0.100 | 0.251 | 0.100 |
| strong | L6 | falling | 2.845 | 2.813 | 1.812 / 1.812 | -0.273 / -0.268 | 0.371 | 0.103 | 0.371 | 0.103 |
| slow | L1 | rising | 6.426 | 6.426 | 3.600 / 3.601 | 1.803 / 1.803 | 0.000 | 0.017 | 0.000 | 0.017 |
| slow | L1 | falling | 6.797 | 6.534 | 1.803 / 1.803 | 0.006 / 0.007 | 0.930 | 0.011 | 0.930 | 0.011 |
| slow | L2 | rising | 5.639 | 4.961 | 3.600 / 3.599 | 1.809 / 1.809 | 2.919 | 0.024 | 2.919 | 0.024 |
| slow | L2 | falling | 6.268 | 5.143 | 1.809 / 1.809 | 0.018 / 0.019 | 4.379 | 0.013 | 4.379 | 0.013 |
| slow | L3 | rising | 11.359 | 7.543 | 3.600 / 3.598 | 1.817 / 1.817 | 7.349 | 0.031 | 7.349 | 0.031 |
| slow | L3 | falling | 11.632 | 10.699 | 1.817 / 1.913 | 0.033 / 0.034 | 1.776 | 1.076 | 1.776 | 1.076 |
| slow | L4 | rising | 2.213 | 2.215 | 3.222 / 3.221 | 1.679 / 1.679 | 0.022 | 0.024 | 0.022 | 0.025 |
| slow | L4 | falling | 4.063 | 2.475 | 1.679 / 1.710 | 0.137 / 0.138 | 9.410 | 0.399 | 9.410 | 0.399 |
| slow | L5 | rising | 21.066 | 20.885 | 2.257 / 2.249 | 1.131 / 1.131 | 0.181 | 0.156 | 0.181 | 0.157 |
| slow | L5 | falling | 2.255 | 2.258 | 1.131 / 1.131 | 0.005 / 0.006 | 0.036 | 0.010 | 0.036 | 0.010 |
| slow | L6 | rising | 5.704 | 4.426 | 3.600 / 3.599 | 1.812 / 1.804 | 5.404 | 0.085 | 5.404 | 0.085 |
| slow | L6 | falling | 6.230 | 5.766 | 1.812 / 1.812 | 0.024 / 0.025 | 1.819 | 0.013 | 1.819 | 0.013 |

At ff_n40C_3v60 the strong model misses the peak figure twice: its overshoot on L1 rising is 78 mV higher than the transistors' (3.961 V against 3.883 V, ratio 1.55), and its undershoot on L5 falling 70 mV shallower (ratio 1.40). Its crossings are met. The slow model misses the crossing figure on seven of its twelve edges, worst 9.41 (L4 falling, 1.59 ns early), and the peak figure once (L3 falling, 1.08). Solver and playback agree to the printed resolution.

## 6. Windows

At ss_125C_3v00 the slow rising edge into L5 settles within 2 % of its swing only at 147 ns, so the 160 ns window of these runs leaves more than 2 % over its last tenth, and the bench would refuse that run. The far end settled within 2 % by the times below, which set the windows now in config/line.toml (strong 80 ns rising and 40 ns falling, slow 180 ns rising and 160 ns falling). The strong windows were run at tt_025C_3v30 in the runs of section 8, and no run was refused.

| Model and edge | tt_025C_3v30 (ns) | ss_125C_3v00 (ns) | ff_n40C_3v60 (ns) |
|---|---|---|---|
| strong rising | 48 (L5) | 63 (L5) | 35 (L5) |
| strong falling | 14 (L1) | 25 (L4) | 17 (L1) |
| slow rising | 101 (L5) | 147 (L5) | 58 (L5) |
| slow falling | 79 (L4) | 125 (L4) | 46 (L4) |

The pull-up windows are set in section 7.

## 7. gpiov2_pullup

gpiov2_pullup drives its pad through the strong pull-down and the weak pull-up, so it was run on L1 to L6 at the three corners of gpiov2.ibs, with the decks of commit ca1d8ae and the windows of config/line.toml (280 ns rising, 30 ns falling), on the kit's model library, four two-pad runs at once. The runs were judged on the columns of a `make models` build whose gpiov2_pullup tables are those of commit ca1d8ae. The decks of the present line bench were compared with those runs' decks for L3 at tt_025C_3v30 and are the same text. The windows come from the solver's far end on the written model: the least window past which every longer one leaves the far end within 2 % of its swing over its last tenth was at most 218.2 ns rising (L3 at ss_125C_3v00) and 20.9 ns falling (L1 at ff_n40C_3v60), and 1.25 times that, rounded up to 10 ns, was taken. At the transistor level the largest share over the last tenth was 1.19 % (L3 rising at ss_125C_3v00).

| Corner | Worst crossing ratio | Worst peak ratio | Edges that miss |
|---|---|---|---|
| tt_025C_3v30 | 9.18 (L5 falling) | 0.85 (L1 falling) | L4 falling (1.27), L5 falling |
| ss_125C_3v00 | 27.9 (L5 falling) | 2.38 (L6 rising) | crossing on L2 rising and falling, L3, L4, L5 and L6 falling; peak on L1, L2, L3 and L6 rising |
| ff_n40C_3v60 | 5.22 (L5 falling) | 0.91 (L6 rising) | L3 rising (1.33), L5 falling |

On L5 falling the far end swings only 40 to 75 mV, so the allowance is small (74 ps at tt_025C_3v30), and both far ends have a shoulder at the crossing level. At 3.5 ns after OUT the transistor-level far end is at 47.2 mV and the solver's at 38.9 mV, against a level of 43.6 mV, and that 8 mV moves the crossing by 0.68 ns. At ss_125C_3v00 the model's rising far end settles about 0.12 V low on the open lines (2.877 to 2.879 V against 2.99 to 3.00 V), which is what misses the peak row. The cause of that offset has not been established. The figures of every edge at tt_025C_3v30 are given below.

| Load | Edge | Transistor crossing (ns) | Solver crossing (ns) | Max, transistor / solver (V) | Min, transistor / solver (V) | Solver crossing ratio | Solver peak ratio |
|---|---|---|---|---|---|---|---|
| L1 | rising | 28.4570 | 28.5894 | 3.2971 / 3.2934 | 1.6521 / 1.6331 | 0.098 | 0.231 |
| L1 | falling | 3.8365 | 3.8129 | 1.6541 / 1.6541 | -0.3410 / -0.3836 | 0.204 | 0.851 |
| L2 | rising | 24.1108 | 24.1830 | 3.2993 / 3.2952 | 1.6583 / 1.6566 | 0.063 | 0.083 |
| L2 | falling | 3.9132 | 3.9052 | 1.6588 / 1.6588 | 0.0184 / 0.0190 | 0.067 | 0.013 |
| L3 | rising | 45.5698 | 45.7086 | 3.2494 / 3.2457 | 1.6395 / 1.6395 | 0.063 | 0.074 |
| L3 | falling | 4.7598 | 4.7257 | 1.6401 / 1.6401 | -0.1995 / -0.1903 | 0.210 | 0.185 |
| L4 | rising | 2.1323 | 2.1543 | 1.7162 / 1.7182 | 0.9432 / 0.9432 | 0.353 | 0.040 |
| L4 | falling | 3.7819 | 3.6363 | 0.9541 / 0.9541 | 0.1921 / 0.2055 | 1.273 | 0.268 |
| L5 | rising | 3.1309 | 3.1348 | 0.0807 / 0.0810 | 0.0434 / 0.0434 | 0.052 | 0.006 |
| L5 | falling | 3.8130 | 3.1334 | 0.0436 / 0.0451 | 0.0066 / 0.0073 | 9.179 | 0.029 |
| L6 | rising | 23.6946 | 23.8529 | 3.2994 / 3.2952 | 1.6607 / 1.6607 | 0.141 | 0.083 |
| L6 | falling | 3.7163 | 3.6508 | 1.6613 / 1.6613 | -0.0805 / -0.0911 | 0.594 | 0.211 |

The eighteen runs took 1346, 1339 and 1585 CPU s at tt_025C_3v30, ss_125C_3v00 and ff_n40C_3v60 (152 to 321 s a run), and one run peaked at 1.03 GiB (VmHWM).

## 8. Settings of the reference runs

gpiov2_strong was run on L1 to L6 at tt_025C_3v30 three times with the decks of commit ca1d8ae on the kit's model library, three runs at once: with the settings of config/line.toml (Gear, reltol 1e-5, 0.2 ns largest step), with reltol 1e-4, and with a 0.5 ns largest step. A cheaper setting may replace the present one only if no crossing and no peak of the transistor-level far end moves by more than a tenth of its bound. Each move is given below as a share of that tenth.

| Setting | CPU s of the six runs | Largest crossing move | Largest peak move | Verdict |
|---|---|---|---|---|
| reltol 1e-5, 0.2 ns (present) | 1071 (137 to 199 a run) | | | |
| reltol 1e-4 | 662 | 0.72 (8.1 ps later, L6 falling) | 0.73 (3.6 mV, the undershoot of L1 falling) | within the rule |
| 0.5 ns largest step | 1041 | 0.011 (0.13 ps, L2 falling) | 0.032 (0.16 mV, L3 falling) | within the rule |

Both settings are within the rule, and neither was adopted. The larger step saves 3 %. The looser reltol saves 38 %, about 2.5 minutes of the CI bench's wall time, but it used 0.73 of the allowance on the undershoot of L1 falling, where the written model's error already stands at 0.85 of its bound, and it moved every falling crossing later. The comparison covers one model at one corner, while the release runs the written models at nine.

## 9. Load drawn at review

A load drawn at random at review, not one of L1 to L6, found a miss of the written strong model at tt_025C_3v30: Z0 68.6 Ohm, Td 0.468 ns, Rs 31.1 Ohm and 130.3 Ohm to VDDIO at the far end. The two-pad run of gpiov2_strong into it (decks of commit ca1d8ae, present settings, 157 CPU s) gives the figures below, judged on the typ column of gpiov2_tt_025c.ibs and, in parentheses, of candidates/gpiov2.ibs.

| Edge | Transistor crossing (ns) | Model crossing (ns) | Allowance (ps) | Crossing ratio | Peak ratio |
|---|---|---|---|---|---|
| rising | 1.6328 | 1.6687 (1.6663) | 38.6 | 0.93 (0.87) | 0.03 (0.002) |
| falling | 3.4609 | 3.3506 (3.3486) | 97.5 | 1.13 (1.15) | 0.11 (0.14) |

The falling far end crosses 110 ps early. The load does not join the locked rows' loads. It stands in tests/test_line_bench.py as a listed miss, whose case file holds the transistor-level reference, and on signoff/pending as plan:review_load. `python3 -m erpadcurves.line.bench tt_025C_3v30 --loads tests/cases/line/review_load.toml` runs it again.

## 10. CI bench

The sign-off of every CI run judges the written strong model at tt_025C_3v30 with the benches bergeron and playback. In the CI run of commit 02b1304 they gave the figures below, on six two-pad runs under the sign-off's model header (875 CPU s). The worst edges are the same as those of the same model on the kit's model library in section 8.

| Figure | Value | Where |
|---|---|---|
| bergeron.crossing_error_ratio | 0.546 | L6 falling |
| bergeron.peak_error_ratio | 0.849 | L1 falling, the undershoot 42 mV deeper |
| playback.crossing_error_ratio | 0.547 | L6 falling |
| playback.peak_error_ratio | 0.849 | L1 falling |

