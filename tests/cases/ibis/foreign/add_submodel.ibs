|
| Tolerant reader and QA test input, written for the tests from the
| [Add Submodel] and [Submodel] sections of the IBIS specification: a
| Terminator whose clamp tables sit in a submodel.
|
| Expected: model tc_sub_term (Terminator) has no clamp table of its own,
| so the rules cannot judge it, and the report says
|   cannot judge: Terminator model tc_sub_term has no clamp table to
|   judge; its tables sit in [Add Submodel] tc_sub_clamps, which is not
|   judged
| and the command exits with 2. The [Submodel] tc_sub_clamps is skipped
| with its reason.
|
[IBIS Ver]      5.1
[File Name]     add_submodel.ibs
[File Rev]      1.0
[Component]     tc_sub
[Manufacturer]  test input
[Package]
| variable      typ       min       max
R_pkg           0.2       0.1       0.3
L_pkg           2.0nH     1.5nH     2.5nH
C_pkg           0.5pF     0.4pF     0.6pF
[Pin]           signal_name     model_name
1               VCC             POWER
2               GND             GND
3               TERM            tc_sub_term
[Model]         tc_sub_term
Model_type      Terminator
C_comp          1.5pF     1.3pF     1.7pF
[Add Submodel]
| submodel_name   mode
tc_sub_clamps     All
[Temperature Range]  25   100       0
[Voltage Range] 3.3       3.0       3.6
[Submodel]      tc_sub_clamps
Submodel_type   Dynamic_clamp
[GND Clamp]
-3.6            -300mA    -250mA    -350mA
0               0         0         0
7.2             0         0         0
[POWER Clamp]
-3.6            300mA     250mA     350mA
0               0         0         0
7.2             0         0         0
[End]
