# ----------------------------------------------------------------------
# report.py    Markdown summary of an I-V build
# ----------------------------------------------------------------------

from pathlib import Path

from .models import DISPLACEMENT_LIMIT_A, SPLIT_LIMIT_A


def files_section(summary):
    lines = ["## Files", "",
             "Each model's rows and the worst r of its read-back tables against the build's own sweeps.", ""]
    lines += ["| File | Model | typ | min | max | Rows V / Vcc-V | Reduction r | Worst read-back r | Where |",
              "|---|---|---|---|---|---|---|---|---|"]
    for entry in summary["files"]:
        columns = entry["columns"]
        for model, figures in entry["models"].items():
            corner, ratio = max(figures["readback_r"].items(), key=lambda item: item[1])
            where = figures["readback_worst"][corner]
            lines.append(f"| {entry['file']} | {model} | {columns['typ']} | {columns['min']} | {columns['max']} | "
                         f"{figures['rows']['v_axis']} / {figures['rows']['vcc_axis']} | "
                         f"{figures['reduction_r']:.3f} | "
                         f"{ratio:.3f} | {corner} {where[0]} {where[1]:.3f} V |")
    lines += ["", "Min and max are ranked by the drive strength of one configuration. A configuration that would "
              "rank its corners otherwise is named here.", ""]
    lines += ["| File | Ranked by | Configurations ranked otherwise |", "|---|---|---|"]
    for entry in summary["files"]:
        lines.append(f"| {entry['file']} | {entry['ranked_by']} | {', '.join(entry['order_differs']) or 'none'} |")
    return lines


def corners_section(summary):
    lines = ["## Corners", "", "Per corner figures of the sweeps, against their limits "
             f"({SPLIT_LIMIT_A * 1e6:g} uA split difference, {DISPLACEMENT_LIMIT_A * 1e6:g} uA displacement).", ""]
    lines += ["| Corner | Configuration | Split difference (uA) | Displacement, three-stated (uA) | "
              "Displacement, enabled (uA) | Ramps CPU (min) |", "|---|---|---|---|---|---|"]
    for name, corner in sorted(summary["corners"].items()):
        for configuration, figures in corner["configurations"].items():
            lines.append(f"| {name} | {configuration} | {figures['split_difference_a'] * 1e6:.2f} | "
                         f"{figures['three_stated_displacement_a'] * 1e6:.2f} | "
                         f"{figures['enabled_displacement_a'] * 1e6:.2f} | {figures['cpu_s'] / 60:.2f} |")

    lines += ["", "Pad capacitance, pull-up and input trip points. The pull-up resistance is VDDIO over the [Pullup] "
              "current at 0 V and the slope dV/dI at VDDIO/2, pullup configuration.", ""]
    lines += ["| Corner | C_comp (pF) | Pull-up at 0 V (kOhm) | Pull-up slope at VDDIO/2 (kOhm) | Vinh (V) | "
              "Vinl (V) | "
              "Session CPU (min) | Models |", "|---|---|---|---|---|---|---|---|"]
    for name, corner in sorted(summary["corners"].items()):
        pullup = corner["configurations"]["pullup"]
        library = corner["library"]
        session = f"{corner['cpu_s'] / 60:.2f}" if corner.get("cpu_s") is not None else "not recorded"
        lines.append(f"| {name} | {corner['c_comp_f'] * 1e12:.4f} | {pullup['pullup_ohm_at_0v'] / 1e3:.3f} | "
                     f"{pullup['pullup_ohm_at_half'] / 1e3:.3f} | {corner['trip']['vinh_v']:.4f} | "
                     f"{corner['trip']['vinl_v']:.4f} | {session} | "
                     f"{Path(library.split()[0]).name} {library.split()[-1]}, {corner['temperature_c']:g} C |")
    return lines


def write(summary, path):
    kind = "release build, nine corners" if summary["release"] else "CI sample"
    lines = [f"# I-V build, {kind}", ""] + files_section(summary) + [""] + corners_section(summary)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path
