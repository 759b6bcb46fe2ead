* erpadcurves V-t session, every output configuration, corner $corner
* ----------------------------------------------------------------------
* vt_session.sp    Pad into 50 Ohm fixtures, OUT switched
* ----------------------------------------------------------------------

$library_line
.include "$dut"
$setup
* Gear at reltol 1e-5 with a 1 ns largest step kept the 20, 50 and 80 %
* crossings of the strong edge within 0.6 ps of a 10 ps step. The
* trapezoidal rule at reltol 1e-3 put its 80 % crossing 1.3 ns late.
.options noinit method=gear reltol=$reltol

* ----------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------

$sources

* ----------------------------------------------------------------------
* Fixture
* ----------------------------------------------------------------------

Rfixture pad fixture $r_fixture
Vfixture fixture 0 dc 0

$instance

.save v(pad) v(out)

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------

.control
set filetype=binary
$runs
quit
.endc
.end
