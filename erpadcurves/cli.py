# ----------------------------------------------------------------------
# cli.py    Netlist, sweep and models commands
# ----------------------------------------------------------------------

import argparse
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ibis, iv, netlist, ngspice, pad, sweep, trip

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
    lock, left = threading.Lock(), [len(chosen)]

    def one(corner):
        folder = Path(arguments.build) / "runs" / corner.name
        begun = time.time()
        with lock:
            print(f"{corner.name}: started, {len(ramps) if ramps else len(sweep.all_ramps(config))} ramps", flush=True)
        report = sweep.run_corner(corner, NETLIST, folder, config, ramps)
        with lock:
            left[0] -= 1
            cpu = report["cpu_s"] if ramps is None else report["resweeps"][-1]["cpu_s"]
            print(f"{corner.name}: finished in {(time.time() - begun) / 60:.1f} min wall, {cpu / 60:.1f} CPU min; "
                  f"{left[0]} runs left", flush=True)
        return report

    # Every corner session starts at once by default: the sessions are the
    # build's critical path, and a second wave would end later.
    with ThreadPoolExecutor(arguments.jobs or len(chosen)) as pool:
        futures = [pool.submit(one, corner) for corner in chosen]
    failed = [str(future.exception()) for future in futures if future.exception()]
    if failed:
        raise SystemExit("sweep failed:\n" + "\n".join(failed))


def command_models(arguments):
    from . import models, plots, report

    summary, columns = models.build(arguments.build, arguments.release)
    report.write(summary, Path(arguments.build) / "reports" / "iv.md")
    plots.write(columns, Path(arguments.build) / "plots")
    for entry in summary["files"]:
        worst = max(value for figures in entry["models"].values() for value in figures["readback_r"].values())
        rows = max(max(figures["rows"].values()) for figures in entry["models"].values())
        print(f"{entry['file']}: {len(entry['models'])} models, at most {rows} rows, read-back r {worst:.3f}")
        if entry["order_differs"]:
            print(f"{entry['file']}: {', '.join(entry['order_differs'])} would rank its corners otherwise")
    missed = models.findings(summary)
    if missed:
        raise ValueError("sweeps outside the method's limits:\n" + "\n".join(missed))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="erpadcurves")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlist").set_defaults(run=command_netlist)
    sweeping = commands.add_parser("sweep")
    sweeping.add_argument("--release", action="store_true", help="all nine corners, not the CI sample")
    sweeping.add_argument("--jobs", type=int, default=0, help="parallel corners, all of them by default")
    sweeping.add_argument("--corner", action="append")
    sweeping.add_argument("--ramp", action="append", help="CONFIGURATION.STATE to sweep again into a stored session")
    sweeping.set_defaults(run=command_sweep)
    modelling = commands.add_parser("models")
    modelling.add_argument("--release", action="store_true", help="the four files of all nine corners")
    modelling.set_defaults(run=command_models)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (netlist.NetlistError, ngspice.SpiceError, iv.IVError, ibis.IbisError, trip.TripError, FileNotFoundError,
            KeyError, ValueError) as error:
        print(f"erpadcurves: {error}", file=sys.stderr)
        return 1
    return 0
