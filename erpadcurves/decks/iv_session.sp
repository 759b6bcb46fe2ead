* erpadcurves I-V session, every configuration, corner $corner
* ----------------------------------------------------------------------
* iv_session.sp    Pad ramps, driver-off C_comp and trip points
* ----------------------------------------------------------------------

.lib "$library" $section
.include "$dut"
.temp $temperature
.param vccd=$vccd vddio=$vddio
* Gear integration: the trapezoidal rule rang at the step rate after the
* input buffer switched, with +-6 uA on alternate points of a slow ramp.
* Each run sets its own reltol by state before it starts.
* noopiter skips the first Newton attempt at each operating point, which
* never converged under hsa and cost about 100 iterations before gmin
* stepping took over.
.options noinit method=gear reltol=1e-5 noopiter

* ----------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------

$sources

* ----------------------------------------------------------------------
* Pad ramp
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
