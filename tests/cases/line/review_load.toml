# ----------------------------------------------------------------------
# review_load.toml    A line load drawn at random at review
# ----------------------------------------------------------------------

# Written for the tests. The load is none of L1 to L6 and joins no locked
# row. The reference figures are those of the two-pad run of gpiov2_strong
# at tt_025C_3v30 into it (decks of the line bench at commit ca1d8ae,
# Gear, reltol 1e-5, 0.2 ns largest step, 157 CPU s). The command
#   python3 -m erpadcurves.line.bench tt_025C_3v30 --loads tests/cases/line/review_load.toml
# runs it again.

[line.loads]
R1 = { z0_ohm = 68.6, td_s = 0.468e-9, rs_ohm = 31.1, far = "rt=130.3,vt=vcc" }

# Transistor-level far end, times from the OUT 50 % point
[reference.rising]
level     = 2.0630058692684576      # V
settled   = 3.2999948398649535      # V
departure = 8.606186780445188e-10   # s
crossing  = 1.6328330984201861e-09  # s
maximum   = 3.2999948398649535      # V
minimum   = 2.0630058692684576      # V

[reference.falling]
level     = 2.07297441301175
settled   = 0.8459539861585467
departure = 1.5104097123955793e-09
crossing  = 3.460915750163365e-09
maximum   = 2.07297441301175
minimum   = 0.8459539861585467
