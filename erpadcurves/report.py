# ----------------------------------------------------------------------
# report.py    Markdown summary of an I-V build
# ----------------------------------------------------------------------

from pathlib import Path

from .models import DISPLACEMENT_LIMIT_A, SPLIT_LIMIT_A, shown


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


# ----------------------------------------------------------------------
# s2ibis departure
# ----------------------------------------------------------------------

TABLE_TITLES = {"pulldown": "[Pulldown]", "pullup": "[Pullup]"}


def write_hybrid(summary, path):
    kind = "release build, nine corners" if summary["release"] else "CI sample"
    lines = [f"# s2ibis hybrid against full subtraction, {kind}", "",
             "The table below gives, for each driver table, the largest difference of the hybrid from full "
             "subtraction over -Vcc to 2Vcc, hybrid less full, at a voltage in the table's own terms (pad voltage "
             "for [Pulldown], Vcc - V for [Pullup]). The r is that of the hybrid file's summed tables, read back, "
             "against the enabled sweep of the table, at the pad voltage given, with the file that gave the worse "
             "where a corner is in two files.", ""]
    lines += ["| Configuration | Table | Corner | Largest difference (mA) | At (V) | r of the sums | At pad (V) | File |",
              "|---|---|---|---|---|---|---|---|"]
    for configuration, tables in summary["departures"].items():
        for table, by_corner in tables.items():
            for name, figure in sorted(by_corner.items()):
                readback = figure["readback"]
                lines.append(f"| {configuration} | {TABLE_TITLES[table]} | {name} | "
                             f"{figure['difference_a'] * 1e3:.3f} | {figure['voltage_v']:.3f} | "
                             f"{readback['r']:.3f} | {readback['voltage_v']:.3f} | {readback['file']} |")
    worst = max((figure["readback"]["r"], configuration, table, name)
                for configuration, tables in summary["departures"].items()
                for table, by_corner in tables.items() for name, figure in by_corner.items())
    lines += ["", f"The worst r of the hybrid is {worst[0]:.3f} ({worst[1]} {TABLE_TITLES[worst[2]]}, {worst[3]}), "
              "against a bound of 1 that only the full-subtraction files are judged by."]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------
# QA pass
# ----------------------------------------------------------------------

COLUMN_ORDER = {"typ": 0, "min": 1, "max": 2, "all": 3}


def worst_figures(results):
    """Worst result of each rule per (file, model, column), over the tables."""
    pick = {"monotonic": max, "current": max, "resistance": min, "range_low": max, "range_high": max, "settled": max}
    worst = {}
    for result in results:
        if result.rule not in pick:
            continue
        key = (result.file, result.model, result.column, result.rule)
        if key not in worst or pick[result.rule](result.value, worst[key].value) != worst[key].value:
            worst[key] = result
    return worst


def vt_cell(result):
    if result is None:
        return "not an output"
    return result.measured if result.broken else "complete"


def figure_cell(result, scale):
    if result is None:
        return "none"
    return f"{result.value * scale:.3g} ({result.table})"


def write_qa(checked, path, unread=()):
    """checked is [(scheme, path, results)] in the order read."""
    lines = ["# QA of the written files", "",
             "The rules and their bounds are given in the method, section 9. Every file that the build wrote was "
             "read with the project's reader.", ""]
    lines += ["## Findings", "", "| Scheme | File | Findings |", "|---|---|---|"]
    for scheme, file, results in checked:
        broken = [result for result in results if result.broken]
        lines.append(f"| {scheme} | {shown(file)} | {len(broken)} |")
    for file, error in unread:
        lines.append(f"| | {shown(file)} | unreadable: {error} |")
    for scheme, file, results in checked:
        broken = [result for result in results if result.broken]
        if broken:
            lines += ["", f"{scheme} {shown(file)}:", ""]
            lines += [f"- {result.line()}" for result in broken]

    lines += ["", "## Worst figures", "",
              "The worst figure of each rule per model and column, over its tables (dip of the composites, largest "
              "abs(I) and least abs(dV/dI) over -Vcc to 2Vcc, and the largest shortfall of a table end, negative "
              "where the table reaches past it).", ""]
    lines += ["| Scheme | File | Model | Column | Dip (uA) | Largest abs(I) (A) | Least abs(dV/dI) (Ohm) | "
              "Shortfall at -Vcc (mV) | Shortfall at 2Vcc (mV) | Settled level off by (mV) | Strength order | "
              "V-t data |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for scheme, file, results in checked:
        worst = worst_figures(results)
        orders = {result.model: result for result in results if result.rule == "order"}
        coverage = {result.model: result for result in results if result.rule == "waveforms"}
        keys = sorted({(result.model, result.column) for result in results if result.column != "all"},
                      key=lambda key: (key[0], COLUMN_ORDER[key[1]]))
        for model, column in keys:
            def cell(rule, scale):
                return figure_cell(worst.get((Path(file).name, model, column, rule)), scale)
            corner = next(result.corner for result in results if (result.model, result.column) == (model, column))
            order = orders.get(model)
            lines.append(f"| {scheme} | {shown(file)} | {model} | {column} {corner} | "
                         f"{cell('monotonic', 1e6)} | {cell('current', 1)} | {cell('resistance', 1)} | "
                         f"{cell('range_low', 1e3)} | {cell('range_high', 1e3)} | "
                         f"{cell('settled', 1e3)} | "
                         f"{'no driver' if order is None else ('differs' if order.broken else 'agrees')} | "
                         f"{vt_cell(coverage.get(model))} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------
# V-t tables
# ----------------------------------------------------------------------

def write_vt(summary, path):
    kind = "release build, nine corners" if summary["release"] else "CI sample"
    lines = [f"# V-t tables, {kind}", "",
             "[Ramp] of each output model and column, 0.6 of the swing over the 20 to 80 % time, rising into "
             "the fixture to VSSIO and falling into the fixture to VDDIO.", "",
             "| File | Model | Column | Corner | dV/dt_r (V/ns) | dV/dt_f (V/ns) |", "|---|---|---|---|---|---|"]
    for entry in summary["files"]:
        for model, figures in entry["models"].items():
            for column, rates in figures.get("ramp", {}).items():
                lines.append(f"| {entry['file']} | {model} | {column} | {entry['columns'][column]} | "
                             f"{rates['rising_v_per_ns']:.4f} | {rates['falling_v_per_ns']:.4f} |")
    lines += ["", "Each waveform table with its window, its rows and the worst r of its columns against the "
              "build's own waveforms, by the bench's measure.", "",
              "| File | Model | Waveform | Window (ns) | Rows | r against the build's waveforms |",
              "|---|---|---|---|---|---|"]
    for entry in summary["files"]:
        for model, figures in entry["models"].items():
            for name, table in figures.get("waveforms", {}).items():
                lines.append(f"| {entry['file']} | {model} | {name} | {table['window_s'] * 1e9:.0f} | "
                             f"{table['rows']} | {table['readback_r']:.4f} |")
    lines += ["", "The V-t run of each corner, with its CPU minutes and the largest share of its swing by which "
              "a waveform moved over the last tenth of its window (limit 0.5 %).", "",
              "| Corner | CPU (min) | Netlist and models (s) | Slowest edge (s) | Largest settling share (%) |",
              "|---|---|---|---|---|"]
    for name, corner in sorted(summary["corners"].items()):
        run = corner.get("vt")
        if run is None:
            lines.append(f"| {name} | not recorded | | | |")
            continue
        slowest = max(run["runs"].items(), key=lambda item: item[1]["cpu_s"])
        settling = max(each["settling"] for each in run["runs"].values())
        lines.append(f"| {name} | {run['cpu_s'] / 60:.2f} | {run['load_cpu_s']:.1f} | "
                     f"{slowest[1]['cpu_s']:.1f} ({slowest[0]}) | {settling * 100:.3f} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path
