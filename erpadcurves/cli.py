# ----------------------------------------------------------------------
# cli.py    Netlist, sweep and models commands
# ----------------------------------------------------------------------

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ibis, iv, netlist, ngspice, sweep

NETLIST = Path("build/netlist") / f"{netlist.TOP}.spice"


def command_netlist(arguments):
    replaced = netlist.prepare(NETLIST)
    print(f"wrote {NETLIST}; replaced {', '.join(replaced)}")


def command_sweep(arguments):
    if not NETLIST.is_file():
        raise SystemExit(f"{NETLIST} is missing: run the netlist command first")
    chosen = [corner for corner in sweep.corners() if not arguments.corner or corner.name in arguments.corner]
    if arguments.corner and len(chosen) != len(set(arguments.corner)):
        raise SystemExit(f"unknown corner among {arguments.corner}")

    def one(corner):
        folder = Path(arguments.build) / "runs" / arguments.configuration / corner.name
        begun = time.time()
        report = sweep.run_corner(corner, arguments.configuration, NETLIST, folder)
        minutes = (time.time() - begun) / 60
        print(f"{corner.name}: {report['grid_points']} points, C_comp {report['c_comp_f'] * 1e12:.4f} pF, "
              f"{minutes:.1f} min wall, {report['cpu_s'] / 60:.1f} CPU min", flush=True)
        return report

    # All corners start at once by default: nine one-thread sessions on eight
    # cores end sooner than a second wave for the ninth.
    with ThreadPoolExecutor(arguments.jobs or len(chosen)) as pool:
        futures = [pool.submit(one, corner) for corner in chosen]
    failed = [str(future.exception()) for future in futures if future.exception()]
    if failed:
        raise SystemExit("sweep failed:\n" + "\n".join(failed))


def command_models(arguments):
    from . import models, plots, report

    summary, columns = models.build(arguments.build, arguments.configuration)
    report.write(summary, Path(arguments.build) / "reports" / f"iv_{arguments.configuration}.md")
    plots.write(columns, Path(arguments.build) / "plots", arguments.configuration)
    for entry in summary["files"]:
        worst = max(entry["readback_r"].values())
        print(f"{entry['file']}: rows {entry['rows']['v_axis']}/{entry['rows']['vcc_axis']}, "
              f"read-back r {worst:.3f}")
    missed = models.findings(summary)
    if missed:
        raise ValueError("sweeps outside the method's limits:\n" + "\n".join(missed))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="erpadcurves")
    parser.add_argument("--build", default="build")
    parser.add_argument("--configuration", default="strong")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlist").set_defaults(run=command_netlist)
    sweeping = commands.add_parser("sweep")
    sweeping.add_argument("--jobs", type=int, default=0, help="parallel corners, all of them by default")
    sweeping.add_argument("--corner", action="append")
    sweeping.set_defaults(run=command_sweep)
    commands.add_parser("models").set_defaults(run=command_models)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (netlist.NetlistError, ngspice.SpiceError, iv.IVError, ibis.IbisError, FileNotFoundError, KeyError,
            ValueError) as error:
        print(f"erpadcurves: {error}", file=sys.stderr)
        return 1
    return 0
