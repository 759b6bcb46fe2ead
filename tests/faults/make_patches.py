#!/usr/bin/env python3
# ----------------------------------------------------------------------
# make_patches.py    Writes the planted fault patches from the sources
# ----------------------------------------------------------------------

# Each patch is a deliberate test bug that signoff plants in a copy of the
# project. Run this after the patched sources move, from the project root:
#   python3 tests/faults/make_patches.py

import difflib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
PLANTED = "Planted by signoff's faults check in a copy of the project; never applied to the product."

FAULTS = {
    "skip_clamp_subtraction": (
        ["Deliberate test bug: skips the clamp subtraction, so [Pulldown] and [Pullup]",
         "hold the whole enabled sweeps and the clamp currents are counted twice."],
        "erpadcurves/iv.py",
        """    return CornerIV(corner, vcc, temperature, grid, gnd_clamp, power_clamp, i_low - clamps, i_high - clamps,
""",
        """    # Deliberate test bug: the enabled sweeps are kept whole, so the clamps count twice.
    return CornerIV(corner, vcc, temperature, grid, gnd_clamp, power_clamp, i_low, i_high,
""",
    ),
    "swap_pullup_pulldown": (
        ["Deliberate test bug: the .ibs writer swaps [Pullup] and [Pulldown]."],
        "erpadcurves/ibis/writer.py",
        """    for title, attribute in IV_TABLES:
        if getattr(model, attribute) is not None:
""",
        """    # Deliberate test bug: [Pulldown] is written with the pull-up data and [Pullup] with the pull-down data.
    swapped = {"pulldown": "pullup", "pullup": "pulldown"}
    for title, attribute in IV_TABLES:
        attribute = swapped.get(attribute, attribute)
        if getattr(model, attribute) is not None:
""",
    ),
    "currents_in_ma": (
        ["Deliberate test bug: the .ibs writer writes currents in mA while the file says A."],
        "erpadcurves/ibis/writer.py",
        """def format_current(value):
    return format_number(value)
""",
        """def format_current(value):
    # Deliberate test bug: the current is written in mA but read as A.
    return format_number(value * 1e3)
""",
    ),
    "long_pulldown_unit": (
        ["Deliberate test bug: doubles the length of the transistor in",
         "sky130_fd_io__com_pddrvr_unit_2_5, which all 28 units of the strong pull-down",
         "share, in the characteriser's copy of the pad netlist only. The sign-off's",
         "netlist is untouched."],
        "erpadcurves/sweep.py",
        """def copy_dut(source, folder):
    destination = Path(folder) / "dut.spice"
    shutil.copyfile(source, destination)
    return destination
""",
        """def copy_dut(source, folder):
    # Deliberate test bug: the characteriser's copy of the pad netlist has its
    # pull-down unit transistor at twice the drawn length (1.2 um for 0.6 um).
    destination = Path(folder) / "dut.spice"
    text = Path(source).read_text()
    head, title, rest = text.partition(".SUBCKT sky130_fd_io__com_pddrvr_unit_2_5 ")
    unit, end, tail = rest.partition(".ENDS")
    if not title or "l=0.6" not in unit:
        raise RuntimeError("pull-down unit not found in the pad netlist")
    destination.write_text(head + title + unit.replace("l=0.6", "l=1.2") + end + tail)
    return destination
""",
    ),
    "swap_rising_falling": (
        ["Deliberate test bug: the .ibs writer swaps the rising and falling waveform tables."],
        "erpadcurves/ibis/writer.py",
        """    for title, waveforms in (("Rising Waveform", model.rising), ("Falling Waveform", model.falling)):
""",
        """    # Deliberate test bug: [Rising Waveform] holds the falling edges and [Falling Waveform] the rising ones.
    for title, waveforms in (("Rising Waveform", model.falling), ("Falling Waveform", model.rising)):
""",
    ),
}


def patch_text(name):
    header, relative, old, new = FAULTS[name]
    source = (ROOT / relative).read_text()
    if source.count(old) != 1:
        raise SystemExit(f"{name}: the lines to replace are not found once in {relative}")
    changed = source.replace(old, new)
    diff = difflib.unified_diff(source.splitlines(keepends=True), changed.splitlines(keepends=True),
                                f"a/{relative}", f"b/{relative}")
    return "\n".join(header + [PLANTED, ""]) + "\n" + "".join(diff)


def main():
    for name in FAULTS:
        path = ROOT / "tests" / "faults" / f"{name}.patch"
        path.write_text(patch_text(name))
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
