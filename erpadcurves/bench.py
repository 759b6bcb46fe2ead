# ----------------------------------------------------------------------
# bench.py    Sign-off benches of the written I-V tables
# ----------------------------------------------------------------------

import os
import re
import string
import sys
from concurrent.futures import ThreadPoolExecutor
from importlib import resources
from pathlib import Path

import numpy as np

from . import iv, models, ngspice, pad, sweep, vt
from .line import bench as line_bench
from .signoffbench import IBIS_FOLDER, BenchError, environment, netlist_ports, run_at, written_columns

OFFSET_MV = 7
BENCH_RATE_V_PER_S = 0.0075e6
DC_POINTS = 5
ENABLED = ("enabled_low", "enabled_high")


def judged_states(config, configuration):
    """{model setting: enabled states it must reproduce} of one configuration."""
    settings = pad.models_of(config, configuration)
    if not settings:
        raise BenchError(f"no model of config/pad.toml is made from the {configuration} configuration")
    return {setting: [state for state in models.MODEL_STATES[setting.tables] if state in ENABLED]
            for setting in settings}


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def dc_points_mv(corner):
    vcc_mv = int(round(corner.vddio * 1000))
    wanted = [-0.95 * vcc_mv, -600, 0.5 * vcc_mv, vcc_mv + 600, 1.95 * vcc_mv]
    return [int(round(value / 2)) * 2 + OFFSET_MV for value in wanted][:DC_POINTS]


def bench_ramp(corner):
    vcc_mv = int(round(corner.vddio * 1000))
    bounds = (-vcc_mv - OFFSET_MV, 2 * vcc_mv + OFFSET_MV)
    grid = sweep.grid_mv(corner.vddio, OFFSET_MV, bounds)
    holds = set(sweep.hold_points_mv(corner.vddio, grid))
    leg = sweep.ramp(corner.vddio, holds, rate=BENCH_RATE_V_PER_S, descending=True, offset_mv=OFFSET_MV,
                     bounds_mv=bounds)
    return grid, leg


def dc_runs(corner, state):
    runs = []
    for point in dc_points_mv(corner):
        runs.append(f"alter @vpad[pwl] = [ 0 {point / 1000:.4f} 1e-9 {point / 1000:.4f} ]")
        runs.append(f"alter @vpad[dc] = {point / 1000:.4f}")
        runs.append("op")
        runs.append(f"print v(pad) i(vpad) > dc.{state}.{point}.txt")
        runs.append("destroy all")
    return runs


def bench_deck(corner, settings, config, folder, state):
    """One run folder and deck for one state: the downward ramp, then the DC points."""
    ports = netlist_ports(settings["netlist"])
    if not ports:
        raise BenchError(f"{settings['netlist']} defines no {sweep.netlist.TOP}")
    grid, leg = bench_ramp(corner)
    runs = ngspice.mark("loaded") + sweep.set_pins(config, corner, settings["configuration"], state)
    runs += [f"alter @vpad[pwl] = {sweep.pwl_vector(leg)}",
             f"tran {leg.step:.3e} {leg.times[-1]:.6e} 0 {leg.step:.3e}",
             f"write {state}.raw {' '.join(sweep.saved_vectors(config))}", "destroy all", *ngspice.mark("ramp")]
    runs += dc_runs(corner, state) + ngspice.mark("dc")
    text = string.Template(resources.files("erpadcurves").joinpath("decks", "iv_bench.sp").read_text()).substitute(
        configuration=settings["configuration"], corner=corner.name, header=settings["header"],
        netlist=settings["netlist"], sources=sweep.sources(config, corner),
        instance=sweep.instance(ports), saved=" ".join(sweep.saved_vectors(config)), runs="\n".join(runs),
    )
    folder = ngspice.prepare_folder(Path(folder) / state)
    path = folder / "iv_bench.sp"
    path.write_text(text)
    return path, [f"{state}.raw", *(f"dc.{state}.{point}.txt" for point in dc_points_mv(corner))]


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

def judge(columns, corner, points):
    """Worst r over files, columns, states and points, with where it was found."""
    worst = (-1.0, None)
    for path, model, name in columns:
        for state, (volts, current) in points.items():
            inside = (volts >= -corner.vddio - 1e-9) & (volts <= 2 * corner.vddio + 1e-9)
            if not inside.any():
                raise BenchError(f"no {state} point lies within -Vcc to 2Vcc")
            total = models.summed_tables(model, name, corner.vddio, volts[inside], state)
            ratio, index = iv.error_ratio(total, current[inside])
            if ratio > worst[0]:
                worst = (ratio, f"{models.shown(path)} {model.name} {name} {state} {volts[inside][index]:.3f} V")
    return worst


def simulate(corner, settings, config, states):
    """One single-thread run per state, the states in parallel.

    A run holds about 0.55 GB. The sign-off starts the benches of several
    corners at once, and four runs a bench ran the machine out of memory.
    """
    jobs = [bench_deck(corner, settings, config, settings["dir"], state) for state in states]

    def one(job):
        deck, expect = job
        return run_at(deck, expect, corner), ngspice.run_seconds(deck.parent, ["ramp", "dc"])

    with ThreadPoolExecutor(len(jobs)) as pool:
        seconds = list(pool.map(one, jobs))
    for (deck, _), (cpu, parts) in zip(jobs, seconds):
        print(f"* {deck.parent.name}: {cpu:.1f} CPU s, {parts['loaded']:.1f} reading the netlist and models, "
              f"{parts['ramp']:.1f} the ramp, {parts['dc']:.1f} the DC points")
    return sum(cpu for cpu, _ in seconds)


def run(configuration, release):
    settings = environment()
    settings["configuration"] = configuration
    corner = pad.corner(settings["corner"])
    if abs(float(settings["vddio"]) - corner.vddio) > 1e-9 or abs(float(settings["vdd"]) - corner.vccd) > 1e-9:
        raise BenchError(f"signoff's corner {settings['corner']} differs from the limits file")
    config = pad.pad_config()
    judged = judged_states(config, configuration)
    states = [state for state in ENABLED if any(state in wanted for wanted in judged.values())]
    cpu = simulate(corner, settings, config, states)
    grid, leg = bench_ramp(corner)

    ramp_points, dc_points, displacement, dc_difference = {}, {}, 0.0, 0.0
    for state in states:
        folder = Path(settings["dir"]) / state
        raw = ngspice.read_raw(folder / f"{state}.raw")
        samples = sweep.on_lattice(raw, grid, leg)
        current = -samples["i(vpad)"]
        ramp_points[state] = (grid / 1000, current)
        displacement = max([displacement, *map(abs, sweep.hold_displacement(raw, leg).values())])
        volts, dc_current = np.array([read_print(folder / f"dc.{state}.{point}.txt")
                                      for point in dc_points_mv(corner)]).T
        dc_points[state] = (volts, dc_current)
        dc_difference = max(dc_difference, float(np.max(abs(dc_current - np.interp(volts, grid / 1000, current)))))

    worst, count = (-1.0, None), 0
    for setting, wanted in judged.items():
        columns = written_columns(corner, setting.name, IBIS_FOLDER, release)
        count += len(columns)
        for points in (ramp_points, dc_points):
            worst = max(worst, judge(columns, corner, {state: points[state] for state in wanted}),
                        key=lambda item: item[0])
    print(f"* {corner.name}: worst r {worst[0]:.4f} at {worst[1]}; {count} built columns of "
          f"{', '.join(setting.name for setting in judged)}")
    print(f"error_ratio = {worst[0]:.6g}")
    print(f"ramp_displacement_ua = {displacement * 1e6:.6g}")
    print(f"dc_difference_ua = {dc_difference * 1e6:.6g}")
    print(f"cpu_s = {cpu:.1f}")


# ----------------------------------------------------------------------
# V-t bench
# ----------------------------------------------------------------------

def vt_simulate(corner, settings, config, configuration):
    """One single-thread run per edge and fixture, all in parallel."""
    ports = netlist_ports(settings["netlist"])
    if not ports:
        raise BenchError(f"{settings['netlist']} defines no {sweep.netlist.TOP}")
    jobs = []
    for run in vt.runs_of(config, [configuration]):
        folder = ngspice.prepare_folder(Path(settings["dir"]) / run.name)
        jobs.append((run, vt.deck(corner, settings["netlist"], folder, config, [run], settings["header"], ports)))

    def one(job):
        run, deck = job
        cpu = run_at(deck, [f"{run.name}.raw"], corner)
        return cpu, vt.windowed(ngspice.read_raw(deck.parent / f"{run.name}.raw"), config, run)

    with ThreadPoolExecutor(len(jobs)) as pool:
        done = list(pool.map(one, jobs))
    for (run, _), (cpu, _) in zip(jobs, done):
        print(f"* {run.name}: {cpu:.1f} CPU s")
    return sum(cpu for cpu, _ in done), {run.name: waveform for (run, _), (_, waveform) in zip(jobs, done)}


def written_waveform(model, column, run, vcc):
    """(time, volts) of the written waveform of one edge into one fixture, in one column."""
    level = 0.0 if run.fixture == "gnd" else vcc
    found = [waveform for waveform in getattr(model, run.edge)
             if abs(getattr(waveform.v_fixture, column) - level) <= 1e-9]
    if len(found) != 1:
        raise BenchError(f"model {model.name} has {len(found)} {run.edge} waveforms into {level:g} V "
                         f"in its {column} column")
    return found[0].time, getattr(found[0], column)


def run_vt(configuration, release):
    settings = environment()
    corner = pad.corner(settings["corner"])
    if abs(float(settings["vddio"]) - corner.vddio) > 1e-9 or abs(float(settings["vdd"]) - corner.vccd) > 1e-9:
        raise BenchError(f"signoff's corner {settings['corner']} differs from the limits file")
    config = pad.pad_config()
    settings_of = [setting for setting in pad.models_of(config, configuration) if setting.tables == "driver"]
    if not settings_of:
        raise BenchError(f"no output model of config/pad.toml is made from the {configuration} configuration")
    cpu, fresh = vt_simulate(corner, settings, config, configuration)

    worst, count = (-1.0, None), 0
    for setting in settings_of:
        for path, model, column in written_columns(corner, setting.name, IBIS_FOLDER, release):
            count += 1
            for run in vt.runs_of(config, [configuration]):
                ratio, where = vt.error_ratio(written_waveform(model, column, run, corner.vddio), fresh[run.name])
                if ratio > worst[0]:
                    worst = (ratio, f"{models.shown(path)} {model.name} {column} {run.edge} into {run.fixture}, {where}")
    print(f"* {corner.name}: worst r {worst[0]:.4f} at {worst[1]}; {count} built columns")
    print(f"error_ratio = {worst[0]:.6g}")
    print(f"cpu_s = {cpu:.1f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    release = "--release" in argv
    argv = [word for word in argv if word != "--release"]
    if len(argv) != 2 or argv[0] not in ("iv", "vt", "line"):
        print("usage: python3 -m erpadcurves.bench iv|vt CONFIGURATION [--release]\n"
              "       python3 -m erpadcurves.bench line bergeron|playback [--release]", file=sys.stderr)
        return 2
    try:
        {"iv": run, "vt": run_vt, "line": line_bench.run_line}[argv[0]](argv[1], release)
    except (BenchError, line_bench.LineBenchError, ngspice.SpiceError, iv.IVError, vt.VTError, models.ibis.IbisError,
            OSError, KeyError, ValueError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
