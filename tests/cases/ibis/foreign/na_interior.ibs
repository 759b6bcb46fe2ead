|
| Tolerant reader test input, written for the tests from the usage rules
| of the I-V tables in the IBIS specification: NA may stand for currents
| in the typical column, but the first and last voltage points of any
| I-V table must be numbers.
|
| Expected: model tc_na_sink (I/O_open_sink) reads. Its [Pulldown] typ
| column is NA at 1.0 V and 2.0 V, and each takes the line between its
| neighbours in the typ column, 0 mA at 0 V and 30 mA at 3.0 V: 10 mA and
| 20 mA. The report holds the note
|   [Pulldown] of tc_na_sink: NA interpolated within its column from the
|   neighbouring rows, typ at 1, 2 V
| The min and max columns are numbers throughout.
|
[IBIS Ver]      3.2
[File Name]     na_interior.ibs
[File Rev]      1.0
[Component]     tc_na_interior
[Manufacturer]  test input
[Package]
| variable      typ       min       max
R_pkg           0.2       0.1       0.3
L_pkg           2.0nH     1.5nH     2.5nH
C_pkg           0.5pF     0.4pF     0.6pF
[Pin]           signal_name     model_name
1               VCC             POWER
2               GND             GND
3               OD              tc_na_sink
[Model]         tc_na_sink
Model_type      I/O_open_sink
Vinl = 0.8V
Vinh = 2.0V
C_comp          1.5pF     1.3pF     1.7pF
[Temperature Range]  25   100       0
[Voltage Range] 3.3       3.0       3.6
[Pulldown]
| voltage       I(typ)    I(min)    I(max)
-3.6            -50mA     -40mA     -60mA
0               0         0         0
1.0             NA        8mA       12mA
2.0             NA        16mA      24mA
3.0             30mA      24mA      36mA
7.2             40mA      32mA      48mA
[GND Clamp]
-3.6            -300mA    -250mA    -350mA
-0.6            -1mA      -0.8mA    -1.2mA
0               0         0         0
7.2             0         0         0
[POWER Clamp]
-3.6            300mA     250mA     350mA
-0.6            1mA       0.8mA     1.2mA
0               0         0         0
7.2             0         0         0
[Ramp]
dV/dt_r         1.2/0.6n  1.0/0.8n  1.4/0.4n
dV/dt_f         1.2/0.6n  1.0/0.8n  1.4/0.4n
R_load = 50
[End]
