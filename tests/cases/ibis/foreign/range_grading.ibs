|
| QA test input, written for the tests from the customary split of the
| clamp tables in the IBIS specification's examples, where each clamp
| table stops at the pad's Vcc.
|
| Expected, Vcc 3.3 V in every column, every range finding kept and
| graded by how far apart the two extension rules put the current at the
| missed bound:
| tc_grade_lean (Input): both tables end in rows of 0 A, so at 6.6 V
|   both rules give 0 A for [GND Clamp] and for [POWER Clamp] (6.60 V of
|   Vcc - V missed each). These six findings are grouped apart, after the
|   line "range findings whose two extension rules agree within
|   10.0 uA, so the simulator's rule changes little there: 6".
| tc_grade_leak (Input): its [POWER Clamp] ends in the rows -0.6 V
|   (6 mA) and 0 V (0 A), so at 6.6 V of Vcc - V a line through them gives
|   -66.0 mA and the last row held 0.0 mA, 66.0 mA apart; its [GND Clamp]
|   ends in the rows 2.0 V (6 mA) and 3.3 V (19 mA), so at 6.6 V the
|   line gives 52.0 mA and the last row held 19.0 mA, 33.0 mA apart.
|   These six come first, the larger difference first.
|
[IBIS Ver]      5.0
[File Name]     range_grading.ibs
[File Rev]      1.0
[Component]     tc_grade
[Manufacturer]  test input
[Package]
| variable      typ       min       max
R_pkg           0.2       0.1       0.3
L_pkg           2.0nH     1.5nH     2.5nH
C_pkg           0.5pF     0.4pF     0.6pF
[Pin]           signal_name     model_name
1               VCC             POWER
2               GND             GND
3               LEAN            tc_grade_lean
4               LEAK            tc_grade_leak
[Model]         tc_grade_lean
Model_type      Input
Vinl = 0.8V
Vinh = 2.0V
C_comp          1.5pF     1.3pF     1.7pF
[Temperature Range]  25   100       0
[Voltage Range] 3.3       3.3       3.3
[GND Clamp]
| voltage       I(typ)    I(min)    I(max)
-3.3            -300mA    -250mA    -350mA
-0.6            -1mA      -0.8mA    -1.2mA
0               0         0         0
3.3             0         0         0
[POWER Clamp]
-3.3            300mA     250mA     350mA
-0.6            1mA       0.8mA     1.2mA
-0.3            0         0         0
0               0         0         0
[Model]         tc_grade_leak
Model_type      Input
Vinl = 0.8V
Vinh = 2.0V
C_comp          1.5pF     1.3pF     1.7pF
[Temperature Range]  25   100       0
[Voltage Range] 3.3       3.3       3.3
[GND Clamp]
| voltage       I(typ)    I(min)    I(max)
-3.3            -300mA    -300mA    -300mA
-0.6            -30mA     -30mA     -30mA
0               0         0         0
2.0             6mA       6mA       6mA
3.3             19mA      19mA      19mA
[POWER Clamp]
-3.3            300mA     300mA     300mA
-0.6            6mA       6mA       6mA
0               0         0         0
[End]
