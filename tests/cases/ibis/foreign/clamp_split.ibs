|
| Tolerant reader and QA test input, written for the tests from the
| customary split of the clamp tables in the IBIS specification's
| examples: [GND Clamp] from -Vcc to Vcc and [POWER Clamp] from -Vcc to
| 0 V of Vcc - V, so that the two tables meet only at the pad's Vcc.
|
| Expected, Vcc 3.3 V in every column:
| tc_split_in (Input): its three_stated composite is formed over -3.3 V
|   to 6.6 V, the union of both tables, and not over the one point
|   (3.3 V) that both cover. The [GND Clamp] falls by 20 mA from 1.0 V
|   to 3.3 V. With each table's last row held past its end
|   (monotonic_held) the composite falls by 20.0 mA from 1 V to 3.3 V in
|   every column. With a line through each table's last two rows
|   (monotonic_line) the [GND Clamp] goes on falling until the [POWER
|   Clamp] line takes over, and the composite falls from 1 V to 3.9 V by
|   20.4 mA (typ), 21.4 mA (min) and 19.4 mA (max). Each finding says
|   that the fall appears under both rules.
| tc_split_io (I/O): its composites are formed over the same union and
|   give one monotonic result each, the same under either extension
|   rule. Its rising waveform into 50 Ohm to 0 V settles at the level
|   that both extension rules give, 1.443 V (typ), 1.200 V (min) and
|   1.669 V (max), and passes the settled rule, where the reading
|   before could not judge it.
| tc_split_far (Input): its only table, [GND Clamp], lies from 6.6 V to
|   9.0 V, so within -Vcc to 2Vcc its composite has one point, and the
|   monotonic rule is reported as not judged (cannot judge, exit 2),
|   never as a pass.
|
[IBIS Ver]      5.1
[File Name]     clamp_split.ibs
[File Rev]      1.0
[Component]     tc_split
[Manufacturer]  test input
[Package]
| variable      typ       min       max
R_pkg           0.2       0.1       0.3
L_pkg           2.0nH     1.5nH     2.5nH
C_pkg           0.5pF     0.4pF     0.6pF
[Pin]           signal_name     model_name
1               VCC             POWER
2               GND             GND
3               IN              tc_split_in
4               IO              tc_split_io
5               FAR             tc_split_far
[Model]         tc_split_in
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
1.0             20mA      20mA      20mA
3.3             0         0         0
[POWER Clamp]
-3.3            300mA     250mA     350mA
-0.6            1mA       0.8mA     1.2mA
0               0         0         0
[Model]         tc_split_io
Model_type      I/O
Vinl = 0.8V
Vinh = 2.0V
C_comp          1.5pF     1.3pF     1.7pF
[Temperature Range]  25   100       0
[Voltage Range] 3.3       3.3       3.3
[Pulldown]
-3.3            -50mA     -40mA     -60mA
0               0         0         0
1.0             25mA      20mA      30mA
6.6             50mA      40mA      60mA
[Pullup]
-3.3            50mA      40mA      60mA
0               0         0         0
1.0             -25mA     -20mA     -30mA
6.6             -50mA     -40mA     -60mA
[GND Clamp]
-3.3            -300mA    -250mA    -350mA
-0.6            -1mA      -0.8mA    -1.2mA
0               0         0         0
3.3             0         0         0
[POWER Clamp]
-3.3            300mA     250mA     350mA
-0.6            1mA       0.8mA     1.2mA
-0.3            0         0         0
0               0         0         0
[Ramp]
dV/dt_r         1.2/0.6n  1.0/0.8n  1.4/0.4n
dV/dt_f         1.2/0.6n  1.0/0.8n  1.4/0.4n
R_load = 50
[Rising Waveform]
R_fixture = 50
V_fixture = 0
| time          V(typ)    V(min)    V(max)
0               0         0         0
1n              1.0       0.9       1.1
10n             1.443     1.200     1.669
[Model]         tc_split_far
Model_type      Input
Vinl = 0.8V
Vinh = 2.0V
C_comp          1.5pF     1.3pF     1.7pF
[Temperature Range]  25   100       0
[Voltage Range] 3.3       3.3       3.3
[GND Clamp]
6.6             0         0         0
9.0             1mA       1mA       1mA
[End]
