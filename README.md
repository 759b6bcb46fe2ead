# erpadcurves

erpadcurves builds IBIS models of the sky130 GPIO pad sky130_fd_io__top_gpiov2 from the PDK's own transistor netlist. Every I-V table is reduced from ngspice runs made by the project, and nothing is copied from a shipped model. A run that fails stops the build. The strong push-pull configuration (DM[2:0] = 110, SLOW = 0) is built now at nine corners. The rest of the plan is not built yet, and each missing or unmet part is listed in signoff/pending.

## 1. Building and testing

On a fresh machine two commands do all the set-up and the work. Both are run from the root of the repository, and the second one builds the models first if they are missing.

| Command | Result |
|---|---|
| `make models` | builds the models: a Python environment in build/venv from pyproject.toml, the netlist, one ngspice session per corner and the IBIS files |
| `make check` | runs the tests (pytest), which read the built models |

The Makefile also has the targets below.

| Target | Action |
|---|---|
| `netlist` | writes build/netlist/sky130_fd_io__top_gpiov2.spice from the kit under $PDK_ROOT |
| `sweeps` | runs the nine corner sessions into build/runs/strong/CORNER/ |
| `signoff` | runs `signoff run signoff/gpiov2.toml` |
| `clean` | removes build/ |

The corner sessions run in parallel, one single-threaded ngspice process each, and all nine start at once. JOBS sets a smaller count (`make models JOBS=2`). PYTHON names the interpreter that creates build/venv.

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

The models are written to build/ibis/. Vcc of every table is the pad supply VDDIO of the corner. The files and the corners of their columns are listed below.

| File | Temperature | typ | min and max |
|---|---|---|---|
| gpiov2.ibs | per column | tt_025C_3v30 | ss_125C_3v00, ff_n40C_3v60 |
| gpiov2_n40c.ibs | -40 C | tt_n40C_3v30 | ss_n40C_3v00, ff_n40C_3v60 |
| gpiov2_025c.ibs | 25 C | tt_025C_3v30 | ss_025C_3v00, ff_025C_3v60 |
| gpiov2_125c.ibs | 125 C | tt_125C_3v30 | ss_125C_3v00, ff_125C_3v60 |

The min and max columns of a file are assigned by measured drive strength rather than by corner name, and the weaker corner is min. The per-temperature files serve boards that are analysed at one temperature. File names are lower case, because the IBIS specification requires it for the name given in [File Name] (I/O Buffer Information Specification, Section 3, General Syntax Rules and Guidelines, and Section 4, File Header Information).

The build also writes a report of each configuration to build/reports/ and plots of the tables to build/plots/.

## 4. Accuracy

Each model is judged against a fresh sweep of the transistor netlist, taken at voltages offset from the build's grid. The error ratio of an enabled sweep is

    r = max over V of |Isum(V) - Isweep(V)| / max(0.02 |Isweep(V)|, 100 uA)

where Isum is the sum of the four I-V tables read back from the written file. A model passes when r <= 1 at every corner. The ratio reached at each corner is given in reports/iv_strong.md.

## 5. Sign-off and CI

The sign-off is run with `make signoff` and judges the built models against the specification in signoff/gpiov2.limits.toml. Its last line is the verdict, and only SIGNOFF PASS signs the models off. SIGNOFF OPEN means that every failed item is on the pending list signoff/pending, which gives each unmet figure with its reason. SIGNOFF FAIL and SIGNOFF ERROR exit non-zero.

CI runs .ci/run in a fresh clone. The script installs what is missing (make, python3-venv and the Python environment), checks that ngspice 45, signoff and $PDK_ROOT/sky130A are present, and then runs `make models`, `make check` and the sign-off. It fails when any stage fails, when pytest collects no test or skips one, and when the sign-off ends with neither PASS nor OPEN. The wall time of each stage and signoff/pending are printed at the end, also after a failure. CI must finish within 60 minutes, and a stage that runs past the hour is stopped and fails.

## 6. Method

The characterisation method is described in the method document (doc/method.rst). It covers the netlist preparation, the quasi-static ramp sweeps, the split of the clamp currents, the table reduction and the acceptance figure.
