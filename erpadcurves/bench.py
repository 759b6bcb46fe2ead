# ----------------------------------------------------------------------
# bench.py    Sign-off bench of the written I-V tables
# ----------------------------------------------------------------------

import os
import re
import string
import sys
from importlib import resources
from pathlib import Path

import numpy as np

from . import iv, models, ngspice, sweep

OFFSET_MV = 7
BENCH_RATE_V_PER_S = 0.0075e6
DC_POINTS = 5
STATES = ("enabled_low", "enabled_high")


class BenchError(Exception):
    pass


def environment():
    wanted = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDDIO",
              "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in wanted if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in wanted}


def netlist_ports(path, seen=()):
    """Ports of the pad subcircuit, following the includes of the sign-off's netlist."""
    path = Path(path)
    text = path.read_text(errors="replace")
    found = sweep.netlist.subcircuits(text)
    if sweep.netlist.TOP.lower() in found:
        return found[sweep.netlist.TOP.lower()][1][0].split()[2:]
    for included in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', text):
        target = Path(included) if Path(included).is_absolute() else path.parent / included
        if target not in seen and target.is_file():
            ports = netlist_ports(target, (*seen, path))
            if ports:
                return ports
    return None


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def dc_points_mv(corner):
    vcc_mv = int(round(corner.vddio * 1000))
    wanted = [-0.95 * vcc_mv, -600, 0.5 * vcc_mv, vcc_mv + 600, 1.95 * vcc_mv]
    return [int(round(value / 2)) * 2 + OFFSET_MV for value in wanted][:DC_POINTS]


def bench_deck(corner, settings, config, folder):
    vcc_mv = int(round(corner.vddio * 1000))
    bounds = (-vcc_mv - OFFSET_MV, 2 * vcc_mv + OFFSET_MV)
    grid = sweep.grid_mv(corner.vddio, OFFSET_MV, bounds)
    holds = set(sweep.hold_points_mv(corner.vddio, grid))
    ramp = sweep.legs(corner.vddio, holds, rate=BENCH_RATE_V_PER_S, descending=True, offset_mv=OFFSET_MV,
                      bounds_mv=bounds)
    ports = netlist_ports(settings["netlist"])
    if not ports:
        raise BenchError(f"{settings['netlist']} defines no {sweep.netlist.TOP}")

    runs = sweep.state_runs(config, corner, STATES, ramp)
    vectors = " ".join(sweep.saved_vectors(config))
    for state in STATES:
        for pin, value in config["state"][state].items():
            runs.append(f"alter v{sweep.node(pin)} dc={sweep.level(value, corner):g}")
        for point in dc_points_mv(corner):
            runs.append(f"alter @vpad[pwl] = [ 0 {point / 1000:.4f} 1e-9 {point / 1000:.4f} ]")
            runs.append(f"alter @vpad[dc] = {point / 1000:.4f}")
            runs.append("op")
            runs.append(f"print v(pad) i(vpad) > dc.{state}.{point}.txt")
            runs.append("destroy all")
    text = string.Template(resources.files("erpadcurves").joinpath("decks", "iv_bench.sp").read_text()).substitute(
        configuration=settings["configuration"], corner=corner.name, header=settings["header"],
        netlist=settings["netlist"], sources=sweep.sources(config, settings["configuration"], corner),
        instance=sweep.instance(ports), saved=vectors, runs="\n".join(runs),
    )
    path = Path(folder) / "iv_bench.sp"
    path.write_text(text)
    return path, grid, ramp


def read_print(path):
    text = Path(path).read_text()
    values = dict(re.findall(r"(?im)^\s*(v\(pad\)|i\(vpad\))\s*=\s*(\S+)", text))
    if len(values) != 2:
        raise BenchError(f"{path}: no operating point printed")
    volts, current = float(values["v(pad)"]), -float(values["i(vpad)"])
    if not (np.isfinite(volts) and np.isfinite(current)):
        raise BenchError(f"{path}: the operating point is not finite")
    return volts, current


# ----------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------

def written_columns(corner, configuration, config, ibis_folder):
    """(file, model, column name) of every written column that holds the corner."""
    found = []
    model_name = config["configuration"][configuration]["model"]
    for entry in models.ibis_config()["file"]:
        if corner.name not in [entry["typical"], *entry["others"]]:
            continue
        path = Path(ibis_folder) / entry["name"]
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        data = models.ibis.read(path)
        model = next((each for each in data.models if each.name == model_name), None)
        if model is None:
            raise BenchError(f"{path} holds no model {model_name}")
        name = models.column_of(model, corner.name)
        vcc = getattr(model.voltage_range, name)
        if abs(vcc - corner.vddio) > 1e-9:
            raise BenchError(f"{path}: the {name} column has Vcc {vcc} V, corner {corner.name} has {corner.vddio} V")
        found.append((path, model, name))
    if not found:
        raise BenchError(f"no written file holds corner {corner.name}")
    return found


def judge(columns, corner, points):
    """Worst r over files, columns, states and points, with where it was found."""
    worst = (-1.0, None)
    for path, model, name in columns:
        for state, (volts, current) in points.items():
            inside = (volts >= -corner.vddio - 1e-9) & (volts <= 2 * corner.vddio + 1e-9)
            total = models.summed_tables(model, name, corner.vddio, volts[inside], state)
            ratio, index = iv.error_ratio(total, current[inside])
            if ratio > worst[0]:
                worst = (ratio, f"{path.name} {name} {state} {volts[inside][index]:.3f} V")
    return worst


def run(configuration):
    settings = environment()
    settings["configuration"] = configuration
    corner = sweep.corner(settings["corner"])
    if abs(float(settings["vddio"]) - corner.vddio) > 1e-9 or abs(float(settings["vdd"]) - corner.vccd) > 1e-9:
        raise BenchError(f"signoff's corner {settings['corner']} differs from the limits file")
    config = sweep.pad_config()
    folder = ngspice.prepare_folder(settings["dir"])
    deck, grid, ramp = bench_deck(corner, settings, config, folder)
    dc_files = [f"dc.{state}.{point}.txt" for state in STATES for point in dc_points_mv(corner)]
    expect = [name for state in STATES for name in sweep.raw_names(state, ramp)] + dc_files
    usage = {}
    log = ngspice.run(deck, folder, expect=expect, usage=usage)
    if ngspice.temperatures(log) != [corner.temperature]:
        raise BenchError(f"the bench ran at {ngspice.temperatures(log)} C, not {corner.temperature:g} C")

    ramp_points, dc_points, displacement, dc_difference = {}, {}, 0.0, 0.0
    for state in STATES:
        raws = [ngspice.read_raw(folder / name) for name in sweep.raw_names(state, ramp)]
        samples = sweep.on_lattice(raws, grid, ramp)
        current = -samples["i(vpad)"]
        ramp_points[state] = (grid / 1000, current)
        held = sweep.hold_displacement(raws, ramp)
        displacement = max([displacement, *map(abs, held.values())])
        volts, dc_current = np.array([read_print(folder / f"dc.{state}.{point}.txt") for point in dc_points_mv(corner)]).T
        dc_points[f"{state}"] = (volts, dc_current)
        dc_difference = max(dc_difference, float(np.max(abs(dc_current - np.interp(volts, grid / 1000, current)))))

    columns = written_columns(corner, configuration, config, Path("build/ibis"))
    ramp_worst = judge(columns, corner, ramp_points)
    dc_worst = judge(columns, corner, dc_points)
    worst = max(ramp_worst, dc_worst)
    print(f"* {corner.name}: worst r {worst[0]:.4f} at {worst[1]}; {len(columns)} written columns")
    print(f"error_ratio = {worst[0]:.6g}")
    print(f"ramp_displacement_ua = {displacement * 1e6:.6g}")
    print(f"dc_difference_ua = {dc_difference * 1e6:.6g}")
    print(f"cpu_s = {usage['cpu_s']:.1f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] != "iv":
        print("usage: python3 -m erpadcurves.bench iv CONFIGURATION", file=sys.stderr)
        return 2
    try:
        run(argv[1])
    except (BenchError, ngspice.SpiceError, iv.IVError, models.ibis.IbisError, OSError, ValueError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
