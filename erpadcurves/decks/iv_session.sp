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
* reltol=1e-5: the two three-stated sweeps differed by up to 15 uA at
* 28 mA with the default 1e-3 and by 9.1 uA at 1.3 A with 1e-4 (ss 125 C),
* against a 10 uA split limit. At 1e-5 it was 2.3 uA, for 15 % more time.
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
