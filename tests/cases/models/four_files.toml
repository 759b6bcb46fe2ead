# ----------------------------------------------------------------------
# four_files.toml    The four files with no left-out model
# ----------------------------------------------------------------------

# Min and max are ranked once per file by the measured drive strength of
# the ranked_by configuration, and that order holds for every model. CI
# writes the files whose three corners it sweeps (gpiov2.ibs), and the
# release build all four. File names are lower case, as IBIS requires of
# [File Name]. A model is left out of every file with a column at a corner
# where it missed a locked line row (see the left_out entries below).

component    = "sky130_fd_io__top_gpiov2"
manufacturer = "SkyWater Technology (sky130 open PDK)"
selector     = "gpiov2"
ranked_by    = "strong"

[[file]]
name    = "gpiov2.ibs"
typical = "tt_025C_3v30"
others  = ["ss_125C_3v00", "ff_n40C_3v60"]

[[file]]
name    = "gpiov2_n40c.ibs"
typical = "tt_n40C_3v30"
others  = ["ss_n40C_3v00", "ff_n40C_3v60"]

[[file]]
name    = "gpiov2_025c.ibs"
typical = "tt_025C_3v30"
others  = ["ss_025C_3v00", "ff_025C_3v60"]

[[file]]
name    = "gpiov2_125c.ibs"
typical = "tt_125C_3v30"
others  = ["ss_125C_3v00", "ff_125C_3v60"]

