|
| QA rule test input, written for the tests. The [Pulldown] returns from tens of
| mA to 0 at -Vcc, and the clamps are small.
|
[IBIS Ver]      5.0
[File Name]     foldback.ibs
[File Rev]      0.1
[Source]        QA rule test input
[Notes]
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
qa_drv          Test driver with a folded [Pulldown]

[Model]         qa_drv
Model_type      3-state
C_comp          1.117pF   1.0pF     1.2pF

[Temperature Range]   25        125       -40
[Voltage Range]       3.3V      3.0V      3.6V

[Pulldown]
| Voltage       I(typ)    I(min)    I(max)
-3.6            0         0         0
-3.3            0         0         0
-1.0            -30mA     -24mA     -36mA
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
-3.6            -1mA      -1mA      -1mA
-1.0            -0.1mA    -0.1mA    -0.1mA
0               0         0         0
7.2             0         0         0

[POWER Clamp]
| Voltage       I(typ)    I(min)    I(max)
-3.6            1mA       1mA       1mA
-1.0            0.1mA     0.1mA     0.1mA
0               0         0         0
7.2             0         0         0

[End]
