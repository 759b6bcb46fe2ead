|
| Reader test input for the timing keywords, written for the tests with units
| and comments. The driver carries a ramp and four waveforms, the input
| model carries none.
|
[IBIS Ver]      5.0
[File Name]     small_vt.ibs
[File Rev]      0.1
[Source]        reader test input
[Notes]
Five rows in every waveform.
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
small_in        Test input

[Model]         small_drv
Model_type      3-state
C_comp          1.117pF   1.0pF     1.2pF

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

[Ramp]
| variable      typ             min             max
dV/dt_r         1.98V/0.412ns   1.71/0.655n     2.2/298.5ps
dV/dt_f         1.97/0.398n     1.69V/620ps     2.19/0.281ns    | 20 to 80 %
R_load = 50Ohm

[Rising Waveform]               | into 0 V
R_fixture = 50
V_fixture = 0
V_fixture_min = 0V
V_fixture_max = 0
| time          V(typ)          V(min)          V(max)
0               0               0               0
0.5ns           412.5mV         240.1mV         603.2mV
1.0ns           1.355           1.021           1.702
2.0ns           1.649           1.499           1.799
5.0ns           1.650V          1.500V          1.800V

[Rising Waveform]               | into Vcc
R_fixture       =   50
V_fixture       =   3.3V
V_fixture_min   =   3.0V
V_fixture_max   =   3.6V
| time          V(typ)          V(min)          V(max)
0               1.650           1.500           1.800
0.5ns           2.452           2.128           2.834
1.0ns           3.104           2.741           3.472
2.0ns           3.298           2.997           3.598
5.0ns           3.3             3.0             3.6

[Falling Waveform]              | into 0 V
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time          V(typ)          V(min)          V(max)
0               1.650           1.500           1.800
0.5ns           821.4mV         962.3mV         688.0mV
1.0ns           197.2mV         311.8mV         102.5mV
2.0ns           2.1mV           6.4mV           0.8mV
5.0ns           0               0               0

[Falling Waveform]              | into Vcc
R_fixture=50
V_fixture=3.3
V_fixture_min=3.0
V_fixture_max=3.6
| time          V(typ)          V(min)          V(max)
0               3.3             3.0             3.6
0.5ns           2.878           2.756           3.012
1.0ns           2.103           1.845           2.397
2.0ns           1.655           1.507           1.806
5.0ns           1.650           1.500           1.800

[Model]         small_in
Model_type      Input
Vinl = 1.25V
Vinh = 1.85V
C_comp          0.945pF   0.921pF   0.973pF

[Temperature Range]   25        125       -40
[Voltage Range]       3.3V      3.0V      3.6V

[Model Spec]
| variable      typ       min       max
Vinh            1.85      1.7       2.0
Vinl            1.25      1.15      1.35

[GND Clamp]
-1.0            -48.0mA   -38.0mA   -58.0mA
0               -2.0nA    -1.0nA    -3.0nA
1.0             1.0e-9    0.5e-9    1.5e-9

[POWER Clamp]
-1.0            -44.0m    -34.0m    -54.0m
0               -3.0n     -2.0n     -4.0n
1.0             2.0n      1.0n      3.0n

[End]
