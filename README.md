# erpadcurves

erpadcurves builds IBIS models of the sky130 GPIO pad sky130_fd_io__top_gpiov2 from the PDK's own transistor netlist. Every I-V table and waveform is reduced from ngspice runs made by the project, and nothing is copied from a shipped model. A run that fails stops the build. Three configurations of the pad are characterised into the four models listed below. A file holds an output model only where it met the line simulation rows at every corner of the file's columns (section 3.3). The Input model gpiov2_in_pullup has no line rows of its own. On the line it met them only as the receiver of gpiov2_strong at tt_025C_3v30. The rest of the plan is not built yet, and each missing or unmet part is listed in signoff/pending.

| Model | Model_type | Configuration |
|---|---|---|
| gpiov2_strong | 3-state | strong push-pull, DM[2:0] = 110, SLOW = 0, enabled by OE_N low |
| gpiov2_slow | 3-state | slow-slew push-pull, DM[2:0] = 110, SLOW = 1, enabled by OE_N low |
| gpiov2_pullup | I/O | DM[2:0] = 010: strong pull-down while OUT = 0, resistive pull-up while OUT = 1 |
| gpiov2_in_pullup | Input | DM[2:0] = 010 with OE_N = 0 and OUT = 1: input with the weak pull-up, held in [POWER Clamp] |

## 1. Building and testing

On a fresh machine two commands do all the set-up and the work. Both are run from the root of the repository, and the second one builds the models first if they are missing.

| Command | Result |
|---|---|
| `make models` | builds the models of the CI sample: a Python environment in build/venv from pyproject.toml, the netlist, one I-V session and one V-t run for each of the three corners of gpiov2.ibs, gpiov2.ibs, gpiov2_tt_025c.ibs, the candidates files and their s2ibis-style hybrids |
| `make check` | runs the tests (pytest), which read the built models |

The Makefile also has the targets below.

| Target | Action |
|---|---|
| `netlist` | writes build/netlist/sky130_fd_io__top_gpiov2.spice from the kit under $PDK_ROOT |
| `sweeps` | runs the corner sessions of the CI sample into build/runs/CORNER/ |
| `s2ibis` | writes the s2ibis-style hybrid of the CI sample to build/ibis/s2ibis/ from the stored sweeps |
| `qa-gate` | runs the QA rules on the files of the CI sample and their candidates files and fails on a finding that signoff/pending does not hold with its measured value |
| `release` | sweeps all nine corners, writes the four files and their hybrids, and runs the QA gate on the four files |
| `signoff` | runs `signoff run signoff/gpiov2.toml` on the CI sample |
| `signoff-release` | builds the release and runs `signoff run signoff/gpiov2_release.toml` |
| `clean` | removes build/ |

Each corner session is one single-threaded ngspice process that sweeps every configuration, and all sessions start at once. Each corner's V-t run, one more such process, switches every output configuration into 50 Ohm to VSSIO and to VDDIO, and starts beside the sessions where the cores allow. JOBS sets a smaller count (`make models JOBS=2`). PYTHON names the interpreter that creates build/venv. The sweep command prints each session's start and end with its CPU minutes and the count of sessions left.

## 2. Machine requirements

The Python packages are installed by the Makefile. The tools in the next table cannot be installed by the project and must be present on the machine.

| Tool | Version | Use |
|---|---|---|
| Python | 3.11 | `python3` creates build/venv |
| ngspice | 45 | every simulation |
| sky130A PDK | under $PDK_ROOT | kit netlist of sky130_fd_io, device models of libs.tech/combined |
| signoff | as installed | sign-off of the built models |
| make | as installed | build targets |

## 3. Outputs

The models are written to build/ibis/. Vcc of every table is the pad supply VDDIO of the corner. C_comp is that of the kit netlist, which has no layout parasitics and no drain areas, so it leaves out the pad's metal and wiring and the drivers' drain-junction area. The files and the corners of their columns are listed below.

| File | Temperature | typ | min and max | Built by |
|---|---|---|---|---|
| gpiov2.ibs | per column | tt_025C_3v30 | ss_125C_3v00, ff_n40C_3v60 | `make models` (CI) and `make release` |
| gpiov2_n40c.ibs | -40 C | tt_n40C_3v30 | ss_n40C_3v00, ff_n40C_3v60 | `make release` |
| gpiov2_025c.ibs | 25 C | tt_025C_3v30 | ss_025C_3v00, ff_025C_3v60 | `make release` |
| gpiov2_125c.ibs | 125 C | tt_125C_3v30 | ss_125C_3v00, ff_125C_3v60 | `make release` |
| gpiov2_tt_025c.ibs | 25 C | tt_025C_3v30 | tt_025C_3v30 in both | `make models` (CI) and `make release` |

The min and max columns of a file are assigned by the measured drive strength of the strong configuration rather than by corner name, and the weaker corner is min. The order holds for every model of the file. A configuration that would rank the corners the other way is named in the build report. Vinl and Vinh of the I/O and Input models are the input buffer's trip points in the CMOS mode, measured at each corner. The per-temperature files serve boards that are analysed at one temperature. The single-corner file gpiov2_tt_025c.ibs holds the typical corner in all three columns, for the models that are left out of a file with other corners. File names are lower case, because the IBIS specification requires it for the name given in [File Name] (I/O Buffer Information Specification, Section 3, General Syntax Rules and Guidelines, and Section 4, File Header Information).

Each output model carries [Ramp] and rising and falling waveforms into 50 Ohm to VSSIO and to VDDIO in every column, each column simulated at its own corner.

The build also writes a report of each configuration to build/reports/ and plots of the tables to build/plots/. pybis, the peer reader that the requirements name, is not served by the package registry, so the nearest served package, pyibis-ami, reads every written file and build/reports/peer.md gives its verdict and messages. It is a report and never a gate.

`python3 -m erpadcurves models --subtraction s2ibis` writes the same files with the driver tables made as the s2ibis route makes them (clamps subtracted below 0 V, the sweep as simulated up to Vcc, and a straight-line extension above it) to build/ibis/s2ibis/, and build/reports/s2ibis.md gives how far they depart from full subtraction. Only the full-subtraction files are signed off. The departure of the CI sample is given in reports/s2ibis.md.

`python3 -m erpadcurves qa FILE.ibs...` applies the QA rules (composite monotonic, current sanity, table range and strength order) to IBIS files of any source, of IBIS versions 1.1 to 7.2. It reads each file with a tolerant reading, judges every model whose type has rules, and prints a report per file (components, models by type, the rules applied to each model, what was skipped and why) and every finding with the action it calls for. It exits 1 on a finding, and 2 on a file that cannot be read, whose error names the line, or on a model, waveform or rule of a judged type that the rules cannot judge (a rule with fewer than two points to judge is never a pass). NA between numbers of an I-V table column is interpolated within that column and noted, and composites are formed over the union of their tables, judged with each table's last row held and with a line through its last two rows where one stops short. Range findings follow the others, graded by how far apart the two extension rules put the current, and those whose rules agree within 10 uA are grouped apart. `--strict` reads the files as the project writes them. The models command and the QA gate read the project's own files strictly, run the same rules on every written file and write build/reports/qa.md, without stopping on a finding. The worst figures of the CI sample and the findings of the test cases by model type are given in reports/qa.md. The method document, section 9.1, gives the rules by model type.

### 3.1 Playback in a board deck

`python3 -m erpadcurves playback FILE.ibs --model MODEL --column COLUMN` writes build/playback/MODEL_COLUMN.lib, a file of ngspice subcircuits of one column of an output model and of a receiver. The receiver is gpiov2_in_pullup of the same file and column unless `--receiver` names another Input or I/O model, and `--out` names another folder. Each I-V table is a B-source current given by pwl() of the pad voltage (of Vcc - V for [Pullup] and [POWER Clamp]), positive into the pad, with Vcc the column's [Voltage Range]. The driver's pull-up and pull-down currents are scaled by Ku(t) and Kd(t), which are PWL sources solved from the edge's two 50 Ohm fixture waveforms, and C_comp is a capacitor from the pad to ground. The subcircuits in the file are listed below.

| Subcircuit | Port | Parameter | Contents |
|---|---|---|---|
| MODEL_COLUMN_rising | pad | delay (s, default 0) | Ku and Kd of the rising edge, the four I-V tables, C_comp |
| MODEL_COLUMN_falling | pad | delay (s, default 0) | Ku and Kd of the falling edge, the four I-V tables, C_comp |
| RECEIVER_COLUMN | pad | | [GND Clamp], [POWER Clamp], C_comp |

Time zero of an edge is the 50 % point of OUT in the waveform tables, and the pad leaves its level 0.5 to 3 ns later. The delay parameter places that zero in the board's time and must not be negative. Before it, Ku and Kd hold their first values, so the driver holds the level before the edge, and after the table's end they hold their last values. Beyond its first and last points, a B-source pwl() continues its first and last segments as straight lines (ngspice manual, section 5.1.4, Piecewise Linear Function: pwl), and the tests hold ngspice 45 to that. The tables span -Vcc to 2 Vcc, so only a pad outside that range uses the extension. The rails are not nodes of the subcircuits, and every current returns to ground (node 0).

The deck below drives a 65 Ohm trace of 1 ns through 22 Ohm into a gpiov2 input. It is run from the root of the repository with `ngspice -b board.sp` once `python3 -m erpadcurves playback build/ibis/gpiov2_tt_025c.ibs --model gpiov2_strong --column typ` has written the file, and the tests run the same text.

```spice
* Board trace from a gpiov2 output to a gpiov2 input
.include "build/playback/gpiov2_strong_typ.lib"

Xdriver  near     gpiov2_strong_typ_rising delay=2n
Rseries  near     line_in 22
Tboard   line_in  0 far 0 Z0=65 TD=1n
Xinput   far      gpiov2_in_pullup_typ

.control
tran 5p 40n 0 5p
write board.raw v(near) v(far)
.endc
.end
```

Within the project, `erpadcurves.line.playback.run` plays one edge into one load of config/line.toml through the deck erpadcurves/decks/line_playback.sp and returns the near-end and far-end voltages timed from the OUT 50 % point. Its largest step is 5 ps, because a 1 ps step moved the far-end crossings of the strong edge by less than 0.03 ps. A series resistance of 0 Ohm is a 0 V source there, since ngspice replaces a 0 Ohm resistor with 1e-12 Ohm and warns.

### 3.2 Line simulation

`python3 -m erpadcurves line FILE.ibs --model M --column typ|min|max --edge rising|falling --z0 OHM --td S --rs OHM --far open|rt=OHM,vt=V|c=F` runs the project's own Bergeron solver on one output model of a written file into a lossless line, with gpiov2_in_pullup of the same file and column at the far end. It prints the far-end 50 % crossing, the overshoot and the undershoot, and writes the near-end and far-end waveforms as CSV and a plot under build/line/. `vt` may be given as `vcc` or `vcc/N` of the column.

`python3 -m erpadcurves.line.bench CORNER...` runs the transistor-level reference of the six loads of config/line.toml (the pad netlist driving an ideal T line into a second pad in the pullup configuration) and judges the solver and the playback against it, as the benches bergeron and playback do under the sign-off. It judges the output models of the written files that hold the corner (in CI and without `--release`, the 3-state ones), and with `--candidates` the left-out output models of build/ibis/candidates/. The method document, section 11, gives the method, and reports/bergeron.md the results.

### 3.3 Left-out models

A file holds an output model only where it met the line simulation rows at every corner of the file's columns, each column judged at its own corner in the last run that measured it. The Input model gpiov2_in_pullup has no line rows of its own. On the line it met them only as the receiver of gpiov2_strong at tt_025C_3v30. A simulator reads NA as the typical value, so a model is never written with NA in a column. config/ibis.toml records the line runs and each miss as a `left_out` entry (model, corner, row, figure, load, edge and the commit of the run). A model with an entry is left out of every file that holds that corner, and a model that missed at every corner that was run is left out of every file. Each file's header names the models left out of it. Every left-out model is written in full to a file of the same name in build/ibis/candidates/, beside gpiov2_in_pullup as the line runs' receiver, where the iv and vt benches keep judging its tables. Each entry stands on signoff/pending as `plan:left_out:MODEL:CORNER`, and a test holds the two lists to each other. The entries today are listed below, with the commit of the runs that measured them.

| Model | Corner | Row | Figure | Load and edge | Run | Left out of |
|---|---|---|---|---|---|---|
| gpiov2_strong | ss_125C_3v00 | bergeron_crossing_release | 3.92 | L3 falling | 18a1be3 | gpiov2.ibs, gpiov2_125c.ibs |
| gpiov2_strong | ff_n40C_3v60 | bergeron_peak_release | 1.55 | L1 rising | 18a1be3 | gpiov2.ibs, gpiov2_n40c.ibs |
| gpiov2_slow | tt_025C_3v30 | bergeron_crossing | 5.14 | L1 falling | 18a1be3 | every file |
| gpiov2_slow | ss_125C_3v00 | bergeron_crossing_release | 7.80 | L4 falling | 18a1be3 | every file |
| gpiov2_slow | ff_n40C_3v60 | bergeron_crossing_release | 9.41 | L4 falling | 18a1be3 | every file |
| gpiov2_pullup | tt_025C_3v30 | bergeron_crossing | 9.18 | L5 falling | ca1d8ae | every file |
| gpiov2_pullup | ss_125C_3v00 | bergeron_crossing_release | 27.9 | L5 falling | ca1d8ae | every file |
| gpiov2_pullup | ff_n40C_3v60 | bergeron_crossing_release | 5.22 | L5 falling | ca1d8ae | every file |

So gpiov2.ibs holds gpiov2_in_pullup alone, and gpiov2_tt_025c.ibs holds gpiov2_strong beside it.

## 4. Accuracy

Each model is judged against a fresh sweep of the transistor netlist, taken at voltages offset from the build's grid. The error ratio of an enabled sweep is

    r = max over V of |Isum(V) - Isweep(V)| / max(0.02 |Isweep(V)|, 100 uA)

where Isum is the sum of the I-V tables read back from the written file. A model passes when r <= 1 at every corner. The benches iv_strong, iv_slow and iv_pullup judge every enabled sweep of their configuration against every model that must reproduce it. The ratios reached are given in reports/iv.md. The benches vt_strong, vt_slow and vt_pullup judge the written waveforms against fresh fixture runs, by their 20, 50 and 80 % crossing times and their settled levels, and reports/vt.md gives the ratios.

## 5. Sign-off and CI

The sign-off command `signoff` is a tool that the project needs, installed on the machine. `make signoff` judges the CI sample against the specification in signoff/gpiov2.limits.toml, signoff/gpiov2_iv.limits.toml, signoff/gpiov2_vt.limits.toml and signoff/gpiov2_bergeron.limits.toml. Its line benches judge gpiov2_strong of gpiov2_tt_025c.ibs at tt_025C_3v30 on six two-pad runs. `make signoff-release` builds the release and judges all nine corners and five files, with signoff/gpiov2_release.limits.toml and signoff/gpiov2_bergeron_release.limits.toml added, where the line benches judge every written output model at every corner. The last line of either run is the verdict, and only SIGNOFF PASS signs the models off. SIGNOFF OPEN means that every failed item is on the pending list signoff/pending, which gives each unmet figure with its reason. SIGNOFF FAIL and SIGNOFF ERROR exit non-zero.

CI runs .ci/run in a fresh clone and signs off the CI sample only. The release is built and signed off outside CI. The script installs what is missing (make, patch, python3-venv and the Python environment, which takes pyibis-ami and its dependencies from PyPI), checks that ngspice 45, signoff and $PDK_ROOT/sky130A are present, and then runs `make models`, the QA gate (`make qa-gate`), `make check` and the sign-off. It fails when any stage fails, when pytest collects no test or skips one, and when the sign-off ends with neither PASS nor OPEN. The wall time of each stage and signoff/pending are printed at the end, also after a failure. CI must finish within 60 minutes, and a stage that runs past the hour is stopped and fails.

## 6. Method

The characterisation method is described in the method document (doc/method.rst). It covers the netlist preparation, the quasi-static ramp sweeps, the split of the clamp currents, the table reduction and the acceptance figure.
