# ----------------------------------------------------------------------
# report.py    Markdown summary of an I-V build
# ----------------------------------------------------------------------

from pathlib import Path

from .models import DISPLACEMENT_LIMIT_A, SPLIT_LIMIT_A


def write(summary, path):
    lines = [f"# I-V build, {summary['configuration']} configuration", ""]

    lines += ["## Files", "", "Each file's rows and the worst r of its read-back tables against the build's own sweeps.", ""]
    lines += ["| File | typ | min | max | Rows V / Vcc-V | Reduction r | Worst read-back r | Where |",
              "|---|---|---|---|---|---|---|---|"]
    for entry in summary["files"]:
        columns = entry["columns"]
        corner, ratio = max(entry["readback_r"].items(), key=lambda item: item[1])
        where = entry["readback_worst"][corner]
        lines.append(f"| {entry['file']} | {columns['typ']} | {columns['min']} | {columns['max']} | "
                     f"{entry['rows']['v_axis']} / {entry['rows']['vcc_axis']} | {entry['reduction_r']:.3f} | "
                     f"{ratio:.3f} | {corner} {where[0]} {where[1]:.3f} V |")

    lines += ["", "## Corners", "", "Per corner figures of the sweeps, against their limits "
              f"({SPLIT_LIMIT_A * 1e6:g} uA split difference, {DISPLACEMENT_LIMIT_A * 1e6:g} uA displacement).", ""]
    lines += ["| Corner | Split difference (uA) | Displacement, three-stated (uA) | Displacement, enabled (uA) | "
              "C_comp (pF) | Models |", "|---|---|---|---|---|---|"]
    for name, corner in sorted(summary["corners"].items()):
        lines.append(f"| {name} | {corner['split_difference_a'] * 1e6:.2f} | "
                     f"{corner['three_stated_displacement_a'] * 1e6:.2f} | "
                     f"{corner['enabled_displacement_a'] * 1e6:.2f} | {corner['c_comp_f'] * 1e12:.4f} | "
                     f"{Path(corner['library'].split()[0]).name} {corner['library'].split()[-1]}, "
                     f"{corner['temperature_c']:g} C |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path
