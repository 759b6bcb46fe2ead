|
| Reader test input written for the erpadcurves project, with an I/O model
| and an Input model that carry receiver thresholds
|
[IBIS Ver]      5.0
[File Name]     small_receivers.ibs
[File Rev]      0.1
[Source]        reader test input
[Notes]
Thresholds differ in every column.
Corners of small_io: typ c_typ, min c_min, max c_max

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
small_io        Test I/O with pull-up
small_in        Test input with pull-up

[Model]         small_io
Model_type      I/O
Enable          Active-Low
Vinl = 1.1V
Vinh = 1.9V
| variable      typ       min       max
C_comp          1.117pF   1.0pF     1.2pF

[Temperature Range]   25        125       -40
[Voltage Range]       3.3V      3.0V      3.6V

[Model Spec]
| variable      typ       min       max
Vinh            1.9V      1.75V     2.05V
Vinl            1.1V      1.0V      1.2V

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

[Model]         small_in
Model_type      Input
Vinl=1250mV
vinh  =  1.85
C_comp          1.5pF     1.4pF     1.6pF

[Temperature Range]   25        125       -40
[Voltage Range]       3.3       3.0       3.6

[Model Spec]
vinh            1.85      1.7       2.0
Vinl            1250mV    1150mV    1350mV

[GND Clamp]
-1.0            -48.0mA   -38.0mA   -58.0mA
1.0             1.2nA     0.8nA     1.6nA

[POWER Clamp]
-1.0            -41.0mA   -31.0mA   -51.0mA
1.0             2.2nA     1.8nA     2.6nA

[End]
