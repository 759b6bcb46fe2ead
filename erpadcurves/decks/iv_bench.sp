* erpadcurves I-V bench, $configuration configuration, corner $corner
* ----------------------------------------------------------------------
* iv_bench.sp    Downward pad ramps and DC points under signoff
* ----------------------------------------------------------------------

.include "$header"
.include "$netlist"
* Gear integration as in the characterisation session. reltol=1e-4 keeps
* the solver's share of the error ratio near 0.005.
.options noinit method=gear reltol=1e-4 noopiter

* ----------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------

$sources

* ----------------------------------------------------------------------
* Pad
* ----------------------------------------------------------------------

Vpad pad 0 dc 0 PWL(0 0 1e-9 0)

$instance

.save $saved

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------

.control
set filetype=binary
$runs
quit
.endc
.end
