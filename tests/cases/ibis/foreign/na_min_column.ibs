|
| Tolerant reader and QA test input, written for the tests from the usage
| rules of the I-V tables in the IBIS specification: NA inside a min or
| max column that holds numbers.
|
| Expected: model tc_na_min (Input) reads. Its [GND Clamp], written from
| the highest voltage down, has the min column -0.10 A, NA, -0.20 A at
| -1.0 V, -2.0 V and -3.6 V. The NA at -2.0 V takes the line between its
| neighbours in the min column, -138.5 mA, and not the typ value of its
| row (-300 mA), so the min column of the three_stated composite does
| not fall. The report holds the note
|   [GND Clamp] of tc_na_min: NA interpolated within its column from the
|   neighbouring rows, min at -2 V
| and the file has no finding.
|
[IBIS Ver]      4.2
[File Name]     na_min_column.ibs
[File Rev]      1.0
[Component]     tc_na_min
[Manufacturer]  test input
[Package]
| variable      typ       min       max
R_pkg           0.2       0.1       0.3
L_pkg           2.0nH     1.5nH     2.5nH
C_pkg           0.5pF     0.4pF     0.6pF
[Pin]           signal_name     model_name
1               VCC             POWER
2               GND             GND
3               IN              tc_na_min
[Model]         tc_na_min
Model_type      Input
Vinl = 0.8V
Vinh = 2.0V
C_comp          1.5pF     1.3pF     1.7pF
[Temperature Range]  25   100       0
[Voltage Range] 3.3       3.0       3.6
[GND Clamp]
| voltage       I(typ)    I(min)    I(max)
7.2             0         0         0
0               0         0         0
-1.0            -50mA     -0.10     -60mA
-2.0            -300mA    NA        -360mA
-3.6            -500mA    -0.20     -600mA
[POWER Clamp]
-3.6            500mA     400mA     600mA
-1.0            50mA      40mA      60mA
0               0         0         0
7.2             0         0         0
[End]
