* ----------------------------------------------------------------------
* kit.spice    Small kit netlist for the closure tests
* ----------------------------------------------------------------------
* Test input in the layout of sky130_fd_io.spice. The top cell
* reaches its devices through two levels of subcircuits, one cell is
* never used and one cell calls a subcircuit that is not defined.

.SUBCKT sky130_fd_io__top_gpiov2 PAD IN_H OUT VDDIO
+ VSSIO
Xdriver PAD OUT VDDIO VSSIO sky130_fd_io__test_driver
Xinput PAD IN_H VDDIO VSSIO sky130_fd_io__test_input m=1
.ENDS

.SUBCKT sky130_fd_io__test_driver PAD OUT VDDIO VSSIO
Xunit0 PAD OUT VSSIO sky130_fd_io__test_unit
Xunit1 PAD OUT VSSIO sky130_fd_io__test_unit
Xp0 PAD OUT VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 m=1 w=7.0 l=0.5
.ENDS

.SUBCKT sky130_fd_io__test_input PAD IN_H VDDIO VSSIO
XI1 IN_H VSSIO VSSIO VSSIO sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1
XI2 IN_H VSSIO VSSIO VSSIO sky130_fd_pr__esd_nfet_g5v0d10v5 m=1
+ w=5.40 l=0.60 mult=1
Xbuffer PAD IN_H VSSIO sky130_fd_io__test_unit
.ENDS

.SUBCKT sky130_fd_io__test_unit PAD GATE VSS
Xclamp PAD GATE VSS VSS sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=40.31 l=0.55
Rseries PAD VSS 1k
.ENDS

.SUBCKT sky130_fd_io__test_unused A B
Xn0 A B B B sky130_fd_pr__nfet_g5v0d10v5 m=1 w=1.0 l=0.5
.ENDS

.SUBCKT sky130_fd_io__test_broken PAD VSS
Xunit PAD VSS VSS sky130_fd_io__test_unit
Xgone PAD VSS sky130_fd_io__test_absent
.ENDS
