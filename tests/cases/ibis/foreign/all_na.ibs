|
| Tolerant reader and QA test input, written for the tests from the usage
| rules of the I-V tables in the IBIS specification: min and max given as
| NA throughout, so that they take the typical value.
|
| Expected: model tc_all_na (Input), with Vcc 3.3 V in every column, has
| min and max columns of NA alone in both clamp tables, so each rule is
| judged once, on typ, and the report says
|   min and max: judged as typ once, since every I-V table gives them as NA
| Its [GND Clamp] starts at -3.0 V, so the file holds one range_low
| finding (300 mV short of -3.3 V, typ), and not three.
|
[IBIS Ver]      4.2
[File Name]     all_na.ibs
[File Rev]      1.0
[Component]     tc_all_na
[Manufacturer]  test input
[Package]
| variable      typ       min       max
R_pkg           0.2       NA        NA
L_pkg           2.0nH     NA        NA
C_pkg           0.5pF     NA        NA
[Pin]           signal_name     model_name
1               VCC             POWER
2               GND             GND
3               IN              tc_all_na
[Model]         tc_all_na
Model_type      Input
Vinl = 0.8V
Vinh = 2.0V
C_comp          1.5pF     NA        NA
[Temperature Range]  25   NA        NA
[Voltage Range] 3.3       NA        NA
[GND Clamp]
| voltage       I(typ)    I(min)    I(max)
-3.0            -250mA    NA        NA
0               0         NA        NA
6.6             0         NA        NA
[POWER Clamp]
-3.3            300mA     NA        NA
0               0         NA        NA
6.6             0         NA        NA
[End]
