* erpadcurves I-V session, $configuration configuration, corner $corner
* ----------------------------------------------------------------------
* iv_session.sp    Quasi-static pad ramps and driver-off C_comp
* ----------------------------------------------------------------------

.lib "$library" $section
.include "$dut"
.temp $temperature
.param vccd=$vccd vddio=$vddio
.options noinit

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
