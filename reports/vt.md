# V-t tables

## 1. Runs

The CI figures come from the CI run of commit d95cfc9 (`CI=true bash .ci/run` in a clean clone with an empty HOME and a read-only copy of the shared folder beside it, passed in 1886 s with SIGNOFF PASS). The release figures come from one release build of the same code: the V-t runs of all nine corners, started together with little else running, the models command with --release, and `signoff run signoff/gpiov2_release.toml`. The method is given in the method, section 10.

## 2. Bench error ratios

The benches compare fresh fixture transients under the sign-off's header and netlist with every written column of their corner (bound 1). The next table gives the worst ratio at each corner, with the waveform and the measure that gave it.

| Bench | Corner | r | Worst place |
|---|---|---|---|
| vt_strong | tt_025C_3v30 | 0.0248 | typ falling into VDDIO, sample at 33.0 ns off by 1.27 mV |
| vt_strong | ss_125C_3v00 | 0.0789 | min rising into VSSIO, 80 % crossing 6.985 ns against 6.958 ns |
| vt_strong | ff_n40C_3v60 | 0.0243 | max rising into VSSIO, sample at 41.7 ns off by 0.98 mV |
| vt_slow | tt_025C_3v30 | 0.0248 | typ rising into VDDIO, sample at 1.16 ns off by 1.28 mV |
| vt_slow | ss_125C_3v00 | 0.0250 | min falling into VSSIO, sample at 3.11 ns off by 0.54 mV |
| vt_slow | ff_n40C_3v60 | 0.0287 | max rising into VSSIO, 20 % crossing 9.950 ns against 9.964 ns |
| vt_pullup | tt_025C_3v30 | 0.0248 | typ rising into VDDIO, sample at 1.43 ns off by 1.28 mV |
| vt_pullup | ss_125C_3v00 | 0.0250 | min rising into VDDIO, sample at 1.84 ns off by 0.99 mV |
| vt_pullup | ff_n40C_3v60 | 0.0240 | max falling into VDDIO, sample at 15.0 ns off by 1.45 mV |

The bench runs the same deck under the same settings as the build, so most of each ratio is the table's own reduction, whose tolerance of 0.05 % of the swing is 0.025 of the level bound.

The release sign-off judged the four files at all nine corners and passed every row. The worst ratio of each bench over the nine corners is given below.

| Bench | r | Corner | Worst place |
|---|---|---|---|
| vt_strong | 0.1486 | ss_125C_3v00 | gpiov2_125c.ibs, min rising into VSSIO, 80 % crossing 7.009 ns against 6.958 ns |
| vt_slow | 0.0320 | tt_025C_3v30 | gpiov2_025c.ibs, typ rising into VSSIO, 20 % crossing 16.125 ns against 16.151 ns |
| vt_pullup | 0.0357 | ss_125C_3v00 | gpiov2_125c.ibs, min falling into VDDIO, 80 % crossing 22.780 ns against 22.740 ns |

The 80 % crossing of that edge lies in its slow tail, where the table's voltage tolerance of 0.05 % of the swing is worth tens of picoseconds. The bound there is 348 ps and the crossing is 51 ps late. The same edge in gpiov2.ibs, on another time grid, gave 0.0789.

## 3. Planted fault

The fault swap_rising_falling writes the falling tables as [Rising Waveform] and the rising ones as [Falling Waveform]. It failed spec:vt_strong_typ with r = 50.0 in the CI run and in the release sign-off.

## 4. [Ramp]

[Ramp] of each output model at each corner, in V/ns, from the same waveforms in every file that holds the corner.

| Corner | gpiov2_strong dV/dt_r | gpiov2_strong dV/dt_f | gpiov2_slow dV/dt_r | gpiov2_slow dV/dt_f | gpiov2_pullup dV/dt_r | gpiov2_pullup dV/dt_f |
|---|---|---|---|---|---|---|
| tt_025C_3v30 | 0.4783 | 0.2764 | 0.0228 | 0.0337 | 0.2184 | 0.2763 |
| ss_125C_3v00 | 0.1765 | 0.0625 | 0.0084 | 0.0142 | 0.1232 | 0.0624 |
| ff_n40C_3v60 | 0.2207 | 0.5301 | 0.0540 | 0.0684 | 0.3214 | 0.5299 |
| tt_n40C_3v30 | 1.0608 | 0.3858 | 0.0353 | 0.0472 | 0.2690 | 0.3857 |
| tt_125C_3v30 | 0.0310 | 0.0598 | 0.0135 | 0.0218 | 0.1583 | 0.0597 |
| ss_n40C_3v00 | 0.7866 | 0.2580 | 0.0213 | 0.0305 | 0.2147 | 0.2580 |
| ss_025C_3v00 | 0.5270 | 0.1921 | 0.0138 | 0.0217 | 0.1713 | 0.1921 |
| ff_025C_3v60 | 0.0809 | 0.1982 | 0.0348 | 0.0488 | 0.2642 | 0.1979 |
| ff_125C_3v60 | 0.0329 | 0.0719 | 0.0204 | 0.0315 | 0.1941 | 0.0719 |

The strong rising edge into the fixture to VSSIO has a fast step and then a slow tail. Where the tail holds more than a fifth of the swing, as at 125 C and at the ff corners, its 80 % point falls in the tail, and dV/dt_r drops by an order of magnitude (the 80 % point is 32 ns after OUT at ff_125C_3v60 against 3.4 ns at ss_n40C_3v00). The waveform tables carry the whole edge, and a simulator that uses them does not depend on [Ramp]. The pullup configuration's rising edge into VSSIO is the pull-up's step of 27 to 41 mV.

## 5. Windows and tables

Each model and edge runs to one fixed window at every corner (config/pad.toml): strong 150 ns rising and 190 ns falling, slow 320 and 420 ns, pullup 40 and 190 ns. Every waveform of both builds settled within 0.253 % of its swing over the last tenth of its window (ss_125C_3v00, against the 0.5 % limit). The written tables held 69 to 292 rows in the four files, the most for the pull-up's small rising edge into VSSIO, whose tolerance is the 20 uV floor.

## 6. Second simulations

At tt_025C_3v30, on the CI build's gpiov2.ibs:

| Figure | Written | Second figure | Difference |
|---|---|---|---|
| gpiov2_strong dV/dt_r, typ | 0.47831 V/ns | 0.47759 V/ns, 0.6 of the swing over the 20 to 80 % time of the written table | +0.15 % |
| gpiov2_strong dV/dt_f, typ | 0.27642 V/ns | 0.27611 V/ns, the same from the written falling table into VDDIO | +0.11 % |
| strong rising into VSSIO, 20 / 50 / 80 % crossings | 2.2577 / 2.7314 / 4.1655 ns | 2.2585 / 2.7303 / 4.1620 ns, a separate run at a 20 ps largest step | -0.8 / +1.0 / +3.4 ps |
| the same edge at 5 ns | 1.23360 V | 1.23366 V | -0.06 mV |

The tests hold the first two within 2 % and the crossings within max(2 ps, 5 % of their time), while the rising and falling rates differ by 73 %, so a swapped edge or a factor of 2 fails.

## 7. CPU

The V-t run of a corner took 10.4 to 12.3 CPU minutes in the CI run (12 edges, about 15 s of it reading the netlist and models), and ran beside the corner's I-V session, so the models stage took 908 s against 899 s without it. The vt benches took 3.1 to 5.3 CPU minutes a configuration and corner (four edges in parallel).

| Bench | tt_025C_3v30 (CPU s) | ss_125C_3v00 (CPU s) | ff_n40C_3v60 (CPU s) |
|---|---|---|---|
| vt_strong | 254.7 | 250.5 | 298.5 |
| vt_slow | 276.0 | 262.6 | 315.0 |
| vt_pullup | 213.2 | 188.2 | 207.0 |

In the release build the nine V-t runs, started together on eight cores, took 9.2 to 11.8 CPU minutes each and 10.8 to 13.7 minutes of wall time.
