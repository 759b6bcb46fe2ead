# ----------------------------------------------------------------------
# cli.py    Netlist, sweep and models commands
# ----------------------------------------------------------------------

import argparse
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ibis, iv, netlist, ngspice, pad, sweep, trip, vt

NETLIST = Path("build/netlist") / f"{netlist.TOP}.spice"


def command_netlist(arguments):
    replaced = netlist.prepare(NETLIST)
    print(f"wrote {NETLIST}; replaced {', '.join(replaced)}")


def parse_ramps(values, config):
    ramps = []
    for value in values or []:
        configuration, _, state = value.partition(".")
        if (configuration, state) not in sweep.all_ramps(config):
            raise pad.ConfigError(f"unknown ramp {value}: give CONFIGURATION.STATE of config/pad.toml")
        ramps.append((configuration, state))
    return ramps or None


def command_sweep(arguments):
    if not NETLIST.is_file():
        raise SystemExit(f"{NETLIST} is missing: run the netlist command first")
    config = pad.pad_config()
    known = pad.corners(arguments.release)
    chosen = [corner for corner in known if not arguments.corner or corner.name in arguments.corner]
    if arguments.corner and len(chosen) != len(set(arguments.corner)):
        raise SystemExit(f"unknown corner among {arguments.corner}")
    ramps = parse_ramps(arguments.ramp, config)

    # A partial re-sweep keeps the stored V-t runs, as it keeps the other ramps
    jobs = [("I-V session", corner) for corner in chosen]
    if ramps is None:
        jobs += [("V-t run", corner) for corner in chosen]
    lock, left = threading.Lock(), [len(jobs)]

    def one(job):
        kind, corner = job
        folder = Path(arguments.build) / "runs" / corner.name
        begun = time.time()
        with lock:
            count = len(ramps) if ramps else len(sweep.all_ramps(config))
            what = f"{count} ramps" if kind == "I-V session" else f"{len(vt.runs_of(config))} edges"
            print(f"{corner.name}: {kind} started, {what}", flush=True)
        if kind == "I-V session":
            report = sweep.run_corner(corner, NETLIST, folder, config, ramps)
            cpu = report["cpu_s"] if ramps is None else report["resweeps"][-1]["cpu_s"]
        else:
            cpu = vt.run_corner(corner, NETLIST, folder / "vt", config)["cpu_s"]
        with lock:
            left[0] -= 1
            print(f"{corner.name}: {kind} finished in {(time.time() - begun) / 60:.1f} min wall, "
                  f"{cpu / 60:.1f} CPU min; {left[0]} runs left", flush=True)

    # Every corner session starts at once by default, since the sessions are
    # the build's critical path. The V-t runs follow in the same pool, at
    # once where the cores allow and as sessions end where they do not.
    workers = arguments.jobs or max(len(chosen), min(len(jobs), os.cpu_count() or 1))
    with ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(one, job) for job in jobs]
    failed = [str(future.exception()) for future in futures if future.exception()]
    if failed:
        raise SystemExit("sweep failed:\n" + "\n".join(failed))


def qa_pass(build, release):
    """QA of every file of both schemes that the build holds, into build/reports/qa.md."""
    from . import models, qa, report

    # A file the rules cannot read is reported and left to the gate, as a
    # finding is, so that a planted fault still reaches its bench.
    checked, unread = [], []
    for scheme in models.SUBFOLDERS:
        for path in models.written_files(build, release, scheme):
            if not path.is_file():
                continue
            try:
                checked.append((scheme, path, qa.check(path)))
            except (ibis.IbisError, qa.QAError) as error:
                unread.append((path, str(error)))
    path = report.write_qa(checked, Path(build) / "reports" / "qa.md", unread)
    for scheme, file, results in checked:
        broken = sum(result.broken for result in results)
        print(f"qa: {scheme} {file}: {broken} finding{'' if broken == 1 else 's'}")
    for file, error in unread:
        print(f"qa: unreadable: {error}")
    print(f"qa: findings do not stop the build, the QA gate judges them ({path})")

    # The peer reader's verdict is a report and never stops the build
    from . import peer

    written = [file for _, file, _ in checked] + [Path(file) for file, _ in unread]
    verdicts = [peer.read(file) for file in written]
    path = peer.write(written, Path(build) / "reports" / "peer.md", verdicts)
    print(f"peer: pyibis-ami parsed {sum(verdict.parsed for verdict in verdicts)} of {len(written)} files ({path})")


def command_models(arguments):
    from . import models, plots, report

    if arguments.subtraction == "s2ibis":
        summary, columns, hybrid = models.build_hybrid(arguments.build, arguments.release)
        report.write_hybrid(summary, Path(arguments.build) / "reports" / "s2ibis.md")
        plots.write_hybrid(columns, hybrid, Path(arguments.build) / "plots")
        for entry in summary["files"]:
            print(f"s2ibis/{entry['file']}: written")
        qa_pass(arguments.build, arguments.release)
        return

    summary, columns = models.build(arguments.build, arguments.release)
    report.write(summary, Path(arguments.build) / "reports" / "iv.md")
    report.write_vt(summary, Path(arguments.build) / "reports" / "vt.md")
    plots.write(columns, Path(arguments.build) / "plots")
    qa_pass(arguments.build, arguments.release)
    for entry in summary["files"]:
        worst = max(value for figures in entry["models"].values() for value in figures["readback_r"].values())
        rows = max(max(figures["rows"].values()) for figures in entry["models"].values())
        print(f"{entry['file']}: {len(entry['models'])} models, at most {rows} rows, read-back r {worst:.3f}")
        if entry["order_differs"]:
            print(f"{entry['file']}: {', '.join(entry['order_differs'])} would rank its corners otherwise")
    missed = models.findings(summary)
    if missed:
        raise ValueError("sweeps outside the method's limits:\n" + "\n".join(missed))


def command_qa(arguments):
    from . import models, qa

    files = arguments.files or (models.written_files(arguments.build, arguments.release) if arguments.gate else [])
    if not files:
        print("qa: give the .ibs files to check", file=sys.stderr)
        return 2
    # The build's own files are read strictly, any other file with the
    # tolerant reading unless --strict asks for the project's reading
    strict = arguments.strict or arguments.gate is not None
    found, unread = [], 0
    for path in files:
        try:
            if strict:
                results = qa.check(path)
            else:
                results, lines, unjudged = qa.check_foreign(path)
                print("\n".join(lines))
                for line in unjudged:
                    print(f"qa: cannot judge: {path}: {line}")
                unread += bool(unjudged)
        except (ibis.IbisError, qa.QAError) as error:
            print(f"qa: unreadable: {error}")
            unread += 1
            continue
        found += qa.findings(results)
        reading = "strict" if strict else "tolerant"
        print(f"qa: {path}: {reading} reading, {len(results)} figures, {len(qa.findings(results))} broken")

    if arguments.gate is None:
        graded, agreeing = qa.graded(found)
        for finding in graded:
            print(f"finding: {finding.line()}")
        if agreeing:
            print(f"range findings whose two extension rules agree within {qa.measure(qa.AGREE, 'A')}, "
                  f"so the simulator's rule changes little there: {len(agreeing)}")
            for finding in agreeing:
                print(f"finding: {finding.line()}")
        failed = bool(found)
    else:
        unlisted, listed, stale = qa.gate(found, arguments.gate.read_text(), [Path(path).name for path in files])
        for finding in listed:
            print(f"listed: {finding.key}: {finding.measured}")
        for finding in unlisted:
            print(f"finding: {finding.key}: {finding.line()}")
        for row in stale:
            print(f"stale row: {row} (no such finding; remove the row)")
        failed = bool(unlisted or stale)
    if unread:
        return 2
    return 1 if failed else 0


def command_playback(arguments):
    from .line import playback

    out = arguments.out or Path(arguments.build) / "playback"
    path, names = playback.write(arguments.file, arguments.model, arguments.column, arguments.receiver, out)
    print(f"wrote {path}: {', '.join(names.values())}")


def command_line(arguments):
    from .line import solver

    models = {model.name: model for model in ibis.read(arguments.file).models}
    for name in (arguments.model, arguments.receiver):
        if name not in models:
            raise solver.LineError(f"{arguments.file} has no model {name}")
    driver, receiver = models[arguments.model], models[arguments.receiver]
    vcc = getattr(driver.voltage_range, arguments.column)
    load = solver.Load(arguments.z0, arguments.td, arguments.rs, **solver.parse_far(arguments.far, vcc))
    stop = arguments.stop if arguments.stop is not None else \
        float(solver.switching(driver, arguments.column, arguments.edge).time[-1])

    begun = time.process_time()
    result = solver.simulate(driver, receiver, arguments.column, arguments.edge, load, stop)
    cpu = time.process_time() - begun
    found = solver.far_end(result, arguments.edge)

    stem = f"{driver.name}_{arguments.column}_{arguments.edge}_{load.label()}"
    title = f"{driver.name} {arguments.column} {arguments.edge} into {load.label()}, receiver {receiver.name}"
    table, plot = solver.write_run(result, Path(arguments.build) / "line", stem, title)
    print(f"far-end 50 % crossing: {found.crossing * 1e9:.4f} ns after OUT 50 % (level {found.level:.4f} V)")
    print(f"far end after the crossing: maximum {found.maximum:.4f} V, minimum {found.minimum:.4f} V")
    print(f"{result.time.size - 1} steps in {cpu:.2f} s CPU; wrote {table} and {plot}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="erpadcurves")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlist").set_defaults(run=command_netlist)
    sweeping = commands.add_parser("sweep")
    sweeping.add_argument("--release", action="store_true", help="all nine corners, not the CI sample")
    sweeping.add_argument("--jobs", type=int, default=0, help="runs at once; every session at once and the V-t runs beside them by default")
    sweeping.add_argument("--corner", action="append")
    sweeping.add_argument("--ramp", action="append", help="CONFIGURATION.STATE to sweep again into a stored session")
    sweeping.set_defaults(run=command_sweep)
    modelling = commands.add_parser("models")
    modelling.add_argument("--release", action="store_true", help="the four files of all nine corners")
    modelling.add_argument("--subtraction", choices=("full", "s2ibis"), default="full",
                           help="s2ibis writes the hybrid tables to build/ibis/s2ibis")
    modelling.set_defaults(run=command_models)
    checking = commands.add_parser("qa", help="QA rules over .ibs files")
    checking.add_argument("files", nargs="*", type=Path)
    checking.add_argument("--gate", type=Path, metavar="PENDING",
                          help="fail only on findings that the pending list does not hold with their value")
    checking.add_argument("--release", action="store_true",
                          help="with no files, the four files of the release build instead of the CI file")
    checking.add_argument("--strict", action="store_true",
                          help="read the files as the project writes them, not with the tolerant reading")
    checking.set_defaults(run=command_qa)
    playing = commands.add_parser("playback", help="ngspice subcircuits of a driver and a receiver")
    playing.add_argument("file", type=Path, metavar="FILE.ibs")
    playing.add_argument("--model", required=True, help="driver with rising and falling waveforms")
    playing.add_argument("--column", required=True, choices=("typ", "min", "max"))
    playing.add_argument("--receiver", default="gpiov2_in_pullup", help="Input or I/O model at the far end")
    playing.add_argument("--out", type=Path, help="folder of MODEL_COLUMN.lib, BUILD/playback by default")
    playing.set_defaults(run=command_playback)
    lining = commands.add_parser("line", help="one IBIS driver into a lossless line, Bergeron solver")
    lining.add_argument("file", type=Path, metavar="FILE.ibs")
    lining.add_argument("--model", required=True, help="driver with rising and falling waveforms")
    lining.add_argument("--receiver", default="gpiov2_in_pullup", help="model whose clamps and C_comp end the line")
    lining.add_argument("--column", required=True, choices=("typ", "min", "max"))
    lining.add_argument("--edge", required=True, choices=("rising", "falling"))
    lining.add_argument("--z0", required=True, type=ibis.parse_number, metavar="OHM")
    lining.add_argument("--td", required=True, type=ibis.parse_number, metavar="S")
    lining.add_argument("--rs", default=0.0, type=ibis.parse_number, metavar="OHM")
    lining.add_argument("--far", required=True, help="open, rt=OHM,vt=V (vt may be vcc or vcc/N) or c=F")
    lining.add_argument("--stop", type=ibis.parse_number, metavar="S",
                        help="end of the run after OUT 50 %%, the end of the edge's waveforms by default")
    lining.set_defaults(run=command_line)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (netlist.NetlistError, ngspice.SpiceError, iv.IVError, ibis.IbisError, trip.TripError, vt.VTError,
            FileNotFoundError, KeyError, ValueError) as error:
        print(f"erpadcurves: {error}", file=sys.stderr)
        return 1
