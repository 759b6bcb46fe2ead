|
| Tolerant reader test input, written for the tests from the [Notes] and
| [Disclaimer] sections of the IBIS specification, whose text runs to the
| next keyword.
|
| Expected: the file reads. The text lines of [Notes] and [Disclaimer]
| that start with a bracket ("[1] ..." and "[see the datasheet]") are
| text of those keywords and not keywords, and [Notes] holds all three
| of its lines. Model tc_notes_in (Input) has no finding.
|
[IBIS Ver]      5.0
[File Name]     notes_bracket.ibs
[File Rev]      1.0
[Notes]         Measured at the pin.
[1] The clamp tables come from a curve tracer.
[2] Vcc is 3.3 V.
[Disclaimer]
[see the datasheet] for the limits of use.
[Component]     tc_notes
[Manufacturer]  test input
[Package]
| variable      typ       min       max
R_pkg           0.2       0.1       0.3
L_pkg           2.0nH     1.5nH     2.5nH
C_pkg           0.5pF     0.4pF     0.6pF
[Pin]           signal_name     model_name
1               VCC             POWER
2               GND             GND
3               IN              tc_notes_in
[Model]         tc_notes_in
Model_type      Input
Vinl = 0.8V
Vinh = 2.0V
C_comp          1.5pF     1.3pF     1.7pF
[Temperature Range]  25   100       0
[Voltage Range] 3.3       3.0       3.6
[GND Clamp]
-3.6            -300mA    -250mA    -350mA
0               0         0         0
7.2             0         0         0
[POWER Clamp]
-3.6            300mA     250mA     350mA
0               0         0         0
7.2             0         0         0
[End]
