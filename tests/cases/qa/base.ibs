|
| QA rule test input, written for the tests. Every rule passes on it, and the
| tests edit its tables one at a time.
|
[IBIS Ver]      5.0
[File Name]     base.ibs
[File Rev]      0.1
[Source]        QA rule test input
[Notes]
Tables span -3.6 V to 7.2 V, past -Vcc and 2Vcc of every column.
Corners of qa_drv: typ c_typ, min c_min, max c_max

[Component]     sky130_fd_io__top_gpiov2
[Manufacturer]  test input

[Package]
| variable      typ       min       max
R_pkg           0         0         0
L_pkg           0nH       0nH       0nH
C_pkg           0pF       0pF       0pF

[Pin]           signal_name     model_name
PAD             PAD             qa

[Model Selector] qa
qa_drv          Test driver

[Model]         qa_drv
Model_type      3-state
C_comp          1.117pF   1.0pF     1.2pF

[Temperature Range]   25        125       -40
[Voltage Range]       3.3V      3.0V      3.6V

[Pulldown]
| Voltage       I(typ)    I(min)    I(max)
-3.6            -50mA     -40mA     -60mA
0               0         0         0
1.0             30mA      24mA      36mA
2.0             30mA      24mA      36mA
7.2             40mA      32mA      48mA

[Pullup]
| Voltage       I(typ)    I(min)    I(max)
-3.6            50mA      40mA      60mA
0               0         0         0
1.0             -30mA     -24mA     -36mA
2.0             -30mA     -24mA     -36mA
7.2             -40mA     -32mA     -48mA

[GND Clamp]
| Voltage       I(typ)    I(min)    I(max)
-3.6            -100mA    -100mA    -100mA
-1.0            -1mA      -1mA      -1mA
0               0         0         0
7.2             0         0         0

[POWER Clamp]
| Voltage       I(typ)    I(min)    I(max)
-3.6            100mA     100mA     100mA
-1.0            1mA       1mA       1mA
0               0         0         0
7.2             0         0         0

[Ramp]
| variable      typ           min           max
dV/dt_r         0.9/1n        0.72/1.2n     1.08/0.8n
dV/dt_f         0.9/1n        0.72/1.2n     1.08/0.8n
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time          V(typ)    V(min)    V(max)
0               0         0         0
1n              0.75      0.6       0.9
2n              1.5       1.2       1.8
10n             1.5       1.2       1.8

[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time          V(typ)    V(min)    V(max)
0               1.8       1.8       1.8
1n              2.55      2.4       2.7
2n              3.3       3.0       3.6
10n             3.3       3.0       3.6

[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time          V(typ)    V(min)    V(max)
0               1.5       1.2       1.8
1n              0.75      0.6       0.9
2n              0         0         0
10n             0         0         0

[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time          V(typ)    V(min)    V(max)
0               3.3       3.0       3.6
1n              2.55      2.4       2.7
2n              1.8       1.8       1.8
10n             1.8       1.8       1.8

[End]
