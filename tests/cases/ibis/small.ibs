|
| Reader test input, written for the tests with units and comments
|
[IBIS Ver]      5.0
[File Name]     small.ibs
[File Rev]      0.1
[Source]        reader test input
[Notes]
Three rows in every table.
Corners of small_drv: typ c_typ, min c_min, max c_max

[Component]     sky130_fd_io__top_gpiov2
[Manufacturer]  test input

[Package]
| variable      typ       min       max
R_pkg           0         0         0
L_pkg           0nH       0nH       0nH
C_pkg           0pF       0pF       0pF

[Pin]           signal_name     model_name
PAD             PAD             small

[Model Selector] small
small_drv       Test driver

[Model]         small_drv
Model_type      3-state
C_comp          1.117pF   1.0pF     1.2pF     | pad capacitance

[Temperature Range]   25        125       -40
[Voltage Range]       3.3V      3.0V      3.6V

[Pulldown]
| Voltage       I(typ)    I(min)    I(max)
-1.0            -12.5mA   -10.0mA   -15.0mA
0               0         0         0
1.0             20.0mA    15.0mA    25.0mA

[Pullup]
-1.0            -22.5mA   -20.0mA   -25.0mA
0               0         0         0
1.0             30.0mA    25.0mA    35.0mA

[GND Clamp]
-1.0            -50.0mA   -40.0mA   -60.0mA
0               -2.5nA    -1.0nA    -4.0nA
1.0             1.5e-9    1.0e-9    2.0e-9

[POWER Clamp]
-1.0            -45.0m    -35.0m    -55.0m
0               -3.5n     -2.0n     -5.0n
1.0             2.5n      2.0n      3.0n

[End]
