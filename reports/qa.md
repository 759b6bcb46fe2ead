# QA of the written files

## 1. Runs

The figures of gpiov2.ibs come from the CI run of commit 7069348 (`CI=true bash .ci/run` in a clean clone with an empty HOME, passed in 1554 s), whose models command read every written file with the project's reader and applied the QA rules (the method, section 9). The temperature files come from one release build (`make release`) of the same code, which ran the QA gate on all four files. gpiov2.ibs of the release build gave the same figures as that of CI, since both are built from the same three corner sessions.

## 2. Findings

No file of either build has a finding, so signoff/pending holds no row of the QA gate. Before the reduction summed its composites on the union of both axes' rows (the method, section 4.5), the release gate stopped on one finding, listed below, and the change that added rows where a reduced composite falls removed it.

| File | Model | Column | Composite | Voltage range | Measured | Bound |
|---|---|---|---|---|---|---|
| gpiov2_n40c.ibs | gpiov2_pullup | min (ss_n40C_3v00) | enabled-low | 3.32 V to 3.424 V | 20.9 uA fall | 10 uA |

The s2ibis-style hybrid files break none of the rules either. Their departure from full subtraction shows in the error ratio of their summed tables (reports/s2ibis.md), which no QA rule measures.

## 3. Worst figures

The next table gives the worst figure of each rule for each model and corner, over the four tables and over every file that holds the corner. The fall is the largest drop of the enabled-low, enabled-high or three-stated composite below an earlier value. The largest current and the least segment resistance are taken over -Vcc to 2Vcc of the corner's own Vcc. Every table reaches exactly -Vcc and 2Vcc of the file's ff corner (VDDIO 3.6 V) and 0.3 V or 0.6 V past those of its other corners, because one voltage axis serves the file's three columns, so no table stops short.

| Model | Corner | Largest fall (uA) | Largest abs(I) (A) | Least abs(dV/dI) (Ohm) |
|---|---|---|---|---|
| gpiov2_strong | tt_025C_3v30 | 0.00 | 3.293 | 0.766 |
| gpiov2_strong | ss_125C_3v00 | 0.00 | 2.542 | 0.776 |
| gpiov2_strong | ff_n40C_3v60 | 0.00 | 3.931 | 0.759 |
| gpiov2_strong | tt_n40C_3v30 | 0.01 | 3.533 | 0.760 |
| gpiov2_strong | tt_125C_3v30 | 0.00 | 2.930 | 0.776 |
| gpiov2_strong | ss_n40C_3v00 | 0.00 | 3.135 | 0.760 |
| gpiov2_strong | ss_025C_3v00 | 0.00 | 2.898 | 0.766 |
| gpiov2_strong | ff_025C_3v60 | 0.00 | 3.688 | 0.765 |
| gpiov2_strong | ff_125C_3v60 | 0.00 | 3.320 | 0.775 |
| gpiov2_slow | every corner | as gpiov2_strong | as gpiov2_strong | as gpiov2_strong |
| gpiov2_pullup | tt_025C_3v30 | 1.71 (enabled-high, -0.408 V) | 3.293 | 0.766 |
| gpiov2_pullup | ss_125C_3v00 | 0.00 | 2.542 | 0.776 |
| gpiov2_pullup | ff_n40C_3v60 | 0.00 | 3.931 | 0.759 |
| gpiov2_pullup | tt_n40C_3v30 | 0.00 | 3.533 | 0.760 |
| gpiov2_pullup | tt_125C_3v30 | 0.00 | 2.930 | 0.776 |
| gpiov2_pullup | ss_n40C_3v00 | 0.00 | 3.135 | 0.760 |
| gpiov2_pullup | ss_025C_3v00 | 0.00 | 2.898 | 0.766 |
| gpiov2_pullup | ff_025C_3v60 | 0.00 | 3.688 | 0.765 |
| gpiov2_pullup | ff_125C_3v60 | 0.00 | 3.320 | 0.775 |
| gpiov2_in_pullup | tt_025C_3v30 | 0.81 (three-stated, -0.408 V) | 3.295 | 0.768 |
| gpiov2_in_pullup | ss_125C_3v00 | 0.00 | 2.546 | 0.781 |
| gpiov2_in_pullup | ff_n40C_3v60 | 0.00 | 3.931 | 0.760 |
| gpiov2_in_pullup | tt_n40C_3v30 | 0.00 | 3.535 | 0.765 |
| gpiov2_in_pullup | tt_125C_3v30 | 0.00 | 2.932 | 0.781 |
| gpiov2_in_pullup | ss_n40C_3v00 | 0.00 | 3.140 | 0.765 |
| gpiov2_in_pullup | ss_025C_3v00 | 0.00 | 2.904 | 0.771 |
| gpiov2_in_pullup | ff_025C_3v60 | 0.00 | 3.688 | 0.770 |
| gpiov2_in_pullup | ff_125C_3v60 | 0.00 | 3.320 | 0.780 |

The largest current of every model is that of [GND Clamp] at -Vcc, and the least segment resistance is a [GND Clamp] segment far below ground, where the ESD devices' own series resistance sets the slope. Both stay well inside the bounds of 10 A and 0.1 Ohm, so the kit's clamp devices carry series resistance. In every file, the corner order of [Pulldown] at VDDIO/2 equals that of [Pullup] for the three driver models (min < typ < max in both).

## 4. Files from elsewhere

The test cases of the tolerant reading (tests/cases/ibis/foreign/ and tests/cases/qa/foreign/) were written for the tests from the text of the IBIS specification, and no vendor file is among them. The figures below come from `python3 -m erpadcurves qa FILE` run on each case at commit 6a52686. The 19 cases that are legal IBIS read, and the two garbled ones stop at their planted line (63 and 33).

multi.ibs holds two components and four models whose tables reach -Vcc and 2Vcc of their own rails and stay inside every bound, and the pass finds nothing in it. multi_findings.ibs is the same file with one fault planted in each model, in all three columns. The next table gives the finding of each model type.

| Model | Model_type | Planted fault | Finding (typ column) |
|---|---|---|---|
| tc_multi_out | Output | [Pulldown] ends at 4.95 V | range_high, 1.65 V short of 2Vcc; at 6.6 V a line through the last two rows gives 68.3 mA and the last row held 63.8 mA, 4.58 mA apart |
| tc_multi_od | Open_drain | a [Pulldown] row at 3.6 V raised by 50 mA | monotonic, the enabled-low composite falls 50.0 mA from 3.6 V to 4.4 V |
| tc_multi_term | Terminator | a [GND Clamp] row added at -0.825 V | resistance, 50.0 mOhm from -0.825 V to -0.8 V |
| tc_multi_ecl | Output_ECL | [Pullup] at -12 A from 5.0 V | current, 12.0 A at a table voltage of 5 V |

The min and max columns give the same four findings, 12 in all, and no other rule breaks.

model_types.ibs holds one model of each of the 21 types of the specification, with short tables. The pass judges 15 of them and finds only range findings, 48 in all and two or four a model, all in the max column. Every table spans -3.3 V to 6.6 V, which covers the typ and min supplies of 3.3 V and 3.0 V but stops 0.3 V and 0.6 V short of -Vcc and 2Vcc of the max column's 3.6 V. It passes over Series and Series_switch, which have no I-V tables of a buffer. Input_diff, Output_diff, I/O_diff and 3-state_diff carry only an [External Model] and none of the I-V tables that their types need, so the pass names each as a model that it cannot judge and exits 2. fixtures.ibs exits 2 as well, because two of its waveforms give a non-zero R_dut.

### 4.1 Constructs of public files

Reading sixteen public IBIS files, which the project does not hold, found five false verdicts and two smaller faults. Each construct was retyped as a short case in tests/cases/ibis/foreign/, written for the tests from the specification's text, and tests/test_qa_foreign.py holds the verdicts below, each of which failed on the code before the change (all 19 tests of that file fail on commit 8b2e02a). The figures come from `python3 -m erpadcurves qa FILE` on each case at commit cd6efa5.

| Case | Construct | Verdict before | Verdict now | Exit |
|---|---|---|---|---|
| na_interior.ibs | NA at 1.0 V and 2.0 V inside the typ column of an I/O_open_sink [Pulldown] | refused ("NA is not allowed here") | read, 10 mA and 20 mA interpolated within the column and noted; no finding | 0 |
| na_endpoint.ibs | NA at the first row of a typ column | refused without the rule | refused at line 33, naming the usage rules of the I-V tables | 2 |
| na_min_column.ibs | min column -0.10 A, NA, -0.20 A of a [GND Clamp] | NA took typ, a monotonic finding of 100 mA | -138.5 mA interpolated within the min column and noted; no finding | 0 |
| clamp_split.ibs | [GND Clamp] up to Vcc, [POWER Clamp] from Vcc | the Input's composite judged on one point and passed, the I/O's settled level "cannot judge" | the Input's 20 mA fall found under both extension rules (20.0 mA held, 20.4 mA line, typ); the I/O judged and settled; a composite of one point named as not judged | 2 |
| range_grading.ibs | clamps that stop at Vcc, with and without current at the stop | range findings in file order | 6 findings with the rules 66.0 mA and 33.0 mA apart first, then 6 whose rules agree within 10 uA, grouped apart | 1 |
| add_submodel.ibs | a Terminator whose clamps sit in [Add Submodel] | "no clamp table to judge" | the same, naming [Add Submodel] tc_sub_clamps | 2 |
| all_na.ibs | min and max NA in every I-V table | each finding three times | each rule judged once on typ, one range finding, and a note | 1 |
| notes_bracket.ibs | [Notes] and [Disclaimer] lines that start with "[" | refused as unknown keywords | read as text | 0 |

The earlier cases keep their verdicts at cd6efa5: multi.ibs has no finding, multi_findings.ibs the same 12 findings, fixtures.ibs exits 2 with 7 findings, and model_types.ibs exits 2 with its 48 range findings, of which 12 now stand in the group whose extension rules agree. Figures now print with one SI prefix a sentence and never as "-0 V".

A known weakness remains: a misspelt keyword right after [Notes] or [Disclaimer] is read as their text, so the error falls on the next keyword (tests/test_qa_foreign.py holds the case).

