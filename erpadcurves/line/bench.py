# ----------------------------------------------------------------------
# bench.py    Line benches against two pads on a T line
# ----------------------------------------------------------------------

import argparse
import fcntl
import hashlib
import json
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ibis, models, netlist, ngspice, pad, signoffbench, sweep, vt
from . import playback, solver

LINE_CONFIG    = solver.LINE_CONFIG
EDGES          = solver.EDGES
SENSES         = solver.SENSES
RECEIVER       = ("pullup", "enabled_high")     # DM=010, OE_N=0, OUT=1: the input with its pull-up
RECEIVER_MODEL = playback.RECEIVER
PREFIX         = "r_"                           # receiver pins apart from the shared supplies
DECK           = Path(__file__).resolve().parents[1] / "decks" / "line_bench.sp"
SETTLE         = 0.02                           # share of the far end's swing over the last tenth

# A run may end this share of its stop short, because ngspice stops on its
# own last step and not exactly on the stop time
STOP_ALLOWANCE = 1e-9

# Output model types that the bench judges in CI, and in the release
JUDGED_TYPES = {False: ("3-state",), True: ("3-state", "I/O")}


class LineBenchError(Exception):
    pass


# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

def line_config(path=None):
    path = Path(path or LINE_CONFIG)
    try:
        found = tomllib.loads(path.read_text())["line"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise LineBenchError(f"{path}: no readable [line] table ({error})") from None
    run = found.get("run")
    if not isinstance(run, dict):
        raise LineBenchError(f"{path}: no [line.run]")
    for key in ("lead_s", "ramp_s", "max_step_s", "reltol", "pool"):
        if isinstance(run.get(key), bool) or not isinstance(run.get(key), (int, float)) or not run[key] > 0:
            raise LineBenchError(f"{path}: [line.run] {key} must be a positive number")
    windows = found.get("windows")
    if not isinstance(windows, dict) or not windows:
        raise LineBenchError(f"{path}: no [line.windows]")
    for model, edges in windows.items():
        for edge in EDGES:
            value = edges.get(edge) if isinstance(edges, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise LineBenchError(f"{path}: [line.windows] {model} needs a positive {edge} window")
    return found


def load_set(settings, vcc):
    """The loads of the run, config/line.toml unless the settings name another file."""
    return solver.loads(vcc, settings.get("load_file", LINE_CONFIG))


@dataclass(frozen=True)
class Case:
    model: str              # IBIS model name of the driving configuration
    configuration: str
    load: str               # L1 to L6

    @property
    def name(self):
        return f"{self.model}.{self.load}"


def timing(settings, model):
    """(time zero of each edge, stop) of one run: the rising edge, then the falling one."""
    run, windows = settings["run"], settings["windows"][model]
    rising = run["lead_s"] + run["ramp_s"] / 2
    falling = rising + windows["rising"]
    return {"rising": rising, "falling": falling}, falling + windows["falling"]


def out_pwl(settings, model, corner):
    run = settings["run"]
    zero, _ = timing(settings, model)
    half = run["ramp_s"] / 2
    points = [(0.0, 0.0), (zero["rising"] - half, 0.0), (zero["rising"] + half, corner.vccd),
              (zero["falling"] - half, corner.vccd), (zero["falling"] + half, 0.0)]
    return "PWL(" + " ".join(f"{time:.6e} {volts:g}" for time, volts in points) + ")"


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def sources(config, corner, configuration, settings, model):
    """Shared supplies and static pins, the driver's pins with OUT switched, and the receiver's pins."""
    lines = sweep.fixed_sources(config, corner, "* static control pins of both pads")
    lines.append(f"* driver, {configuration} configuration, enabled, OUT switched")
    driving = {**config["configuration"][configuration], **config["state"]["enabled_low"]}
    for pin, value in driving.items():
        name = sweep.node(pin)
        if name == "out":
            lines.append(f"V{name:<18} {name:<18} 0 {out_pwl(settings, model, corner)}")
        else:
            lines.append(f"V{name:<18} {name:<18} 0 {sweep.level(value, corner):g}")

    configuration, state = RECEIVER
    lines.append(f"* receiver, {configuration} configuration, {state.replace('_', ' ')}")
    receiving = {**config["configuration"][configuration], **config["state"][state]}
    for pin, value in receiving.items():
        name = PREFIX + sweep.node(pin)
        lines.append(f"V{name:<18} {name:<18} 0 {sweep.level(value, corner):g}")
    return "\n".join(lines)


def instance(name, ports, config, pad_node, prefix=""):
    """The pad's instance, with PAD on pad_node and every pin outside the shared ones prefixed."""
    shared = {sweep.node(pin) for pin in (*config["supplies"], *config["static"])}
    nodes = []
    for port in ports:
        node = sweep.node(port)
        nodes.append(pad_node if node == "pad" else node if node in shared else prefix + node)
    lines = [name]
    for index in range(0, len(nodes), 8):
        lines.append("+ " + " ".join(nodes[index:index + 8]))
    lines.append(f"+ {netlist.TOP}")
    return "\n".join(lines)


def deck(case, load, corner, dut, folder, config, settings, header=None, ports=None):
    """Deck of one case: both edges of one model into one load, at one corner.

    A bench passes the sign-off's model header, which replaces the kit
    library, its netlist as dut and the ports found in it.
    """
    run = settings["run"]
    ports = ports or sweep.subckt_ports(dut)
    _, stop = timing(settings, case.model)
    if header:
        library, setup = f'.include "{header}"', "* temperature and supplies from the sign-off's header"
    else:
        library = f'.lib "{ngspice.library_path()}" {corner.process}'
        setup = f".temp {corner.temperature:g}\n.param vccd={corner.vccd:g} vddio={corner.vddio:g}"
    runs = ngspice.mark("loaded") + [
        f"tran 10p {stop:.6e} 0 {run['max_step_s']:.3e}",
        f"write {case.name}.raw v(near) v(far) v(out)",
        "destroy all",
        *ngspice.mark(case.name),
    ]
    text = sweep.render(
        "line_bench.sp", model=case.model, load=case.load, corner=corner.name, library_line=library,
        netlist=dut, setup=setup, reltol=f"{run['reltol']:g}",
        sources=sources(config, corner, case.configuration, settings, case.model),
        series=playback.load_lines(load)[0], z0=f"{load.z0:g}", td=f"{load.td:.6e}",
        far_load="\n".join(playback.load_lines(load)[1]),
        driver=instance("Xdrv", ports, config, "near"), receiver=instance("Xrcv", ports, config, "far", PREFIX),
        runs="\n".join(runs),
    )
    path = Path(folder) / f"{case.name}.sp"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    time: np.ndarray    # s from the edge's OUT 50 % point
    near: np.ndarray    # driving pad
    far: np.ndarray     # receiving pad


def edges(raw, settings, model):
    """Each edge's window of a run, timed from its own OUT 50 % point."""
    zero, stop = timing(settings, model)
    time = raw["time"]
    if time[-1] < stop * (1 - STOP_ALLOWANCE):
        raise LineBenchError(f"the run of {model} ends at {time[-1]:.4g} s, short of {stop:.4g} s")
    found = {}
    for edge in EDGES:
        length = settings["windows"][model][edge]
        start, end = zero[edge], zero[edge] + length
        inside = (time > start) & (time < end)
        clock = np.concatenate([[0.0], time[inside] - start, [length]])
        found[edge] = Edge(clock, *(np.concatenate([[np.interp(start, time, raw[name])], raw[name][inside],
                                                    [np.interp(end, time, raw[name])]])
                                    for name in ("v(near)", "v(far)")))
    return found


def settling(edge):
    """Largest far-end departure from its last value over the last tenth, as a share of its swing."""
    return vt.settling(edge.time, edge.far)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

DEPARTURE       = 0.01      # share of VDDIO that the driving pad moves by at its departure
CROSSING_FLOOR  = 2e-12     # s
CROSSING_SHARE  = 0.05      # of the transistor-level crossing's time from the departure
PEAK_FLOOR      = 0.05      # V
PEAK_SHARE      = 0.05      # of the transistor-level peak's excursion from the far end's settled level


@dataclass(frozen=True)
class Reference:
    """Transistor-level far end of one edge, by which the models are judged."""
    level: float        # V, midpoint of the far end's settled levels before and after the edge
    settled: float      # V, after the edge
    departure: float    # s, driving pad 1 % of VDDIO on its way
    crossing: float     # s, far end through level
    maximum: float      # V, after the crossing
    minimum: float      # V, after the crossing


def reference(edge, name, vcc):
    sense = SENSES[name]
    level = 0.5 * (float(edge.far[0]) + float(edge.far[-1]))
    departure = solver.departure(edge.time, edge.near, DEPARTURE, vcc, sense)
    crossing = solver.crossing(edge.time, edge.far, level, sense)
    found = solver.peaks(edge.time, edge.far, crossing)
    return Reference(level, float(edge.far[-1]), departure, crossing, found.maximum, found.minimum)


@dataclass(frozen=True)
class Judgement:
    crossing: float     # error ratio
    peak: float         # error ratio, the worse of the maximum and the minimum
    detail: str


def judge(known, time, far, name):
    """Crossing and peak error ratios of a model's far end against the transistor level."""
    sense = SENSES[name]
    crossing = solver.crossing(time, far, known.level, sense)
    allowed = max(CROSSING_FLOOR, CROSSING_SHARE * (known.crossing - known.departure))
    found = solver.peaks(time, far, crossing)
    ratios = [abs(found.maximum - known.maximum) / max(PEAK_FLOOR, PEAK_SHARE * abs(known.maximum - known.settled)),
              abs(found.minimum - known.minimum) / max(PEAK_FLOOR, PEAK_SHARE * abs(known.minimum - known.settled))]
    detail = (f"crossing {crossing * 1e9:.4f} ns against {known.crossing * 1e9:.4f} ns, maximum "
              f"{found.maximum:.4f} V against {known.maximum:.4f} V, minimum {found.minimum:.4f} V against "
              f"{known.minimum:.4f} V")
    return Judgement(abs(crossing - known.crossing) / allowed, max(ratios), detail)


AGREE_CROSSING = (1e-12, 0.01)    # s, and share of the crossing's time from the OUT 50 % point
AGREE_PEAK     = (0.01, 0.01)     # V, and share of the peak's excursion from the final level


def agreement(first, second, name):
    """(crossing, peak) ratios of two model runs of one case, the second being the reference.

    Each (time, far end) run is judged at the midpoint of the second run's
    first and last values, and its peaks after its own crossing.
    """
    sense = SENSES[name]
    time, far = second
    level = 0.5 * (float(far[0]) + float(far[-1]))
    crossings = [solver.crossing(*run, level, sense) for run in (first, second)]
    peaks = [solver.peaks(*run, when) for run, when in zip((first, second), crossings)]
    final = float(far[-1])
    crossing = abs(crossings[0] - crossings[1]) / max(AGREE_CROSSING[0], AGREE_CROSSING[1] * crossings[1])
    peak = max(abs(getattr(peaks[0], side) - getattr(peaks[1], side))
               / max(AGREE_PEAK[0], AGREE_PEAK[1] * abs(getattr(peaks[1], side) - final))
               for side in ("maximum", "minimum"))
    return crossing, peak


def worst(judgements, figure):
    """(ratio, where) of the greatest figure; the first of equal ones is kept."""
    found = (-1.0, "")
    for where, judgement in judgements:
        value = getattr(judgement, figure)
        if value > found[0]:
            found = (value, where)
    if found[0] < 0:
        raise LineBenchError(f"no case gave a {figure} figure")
    return found


# ----------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------

def judged_columns(corner, config, release, candidates=False, ibis_folder=signoffbench.IBIS_FOLDER):
    """{model name: [(file, model, column name)]} of the output models that the bench judges at the corner.

    The written files give the output models of the judged types; with
    candidates, the candidates files give their left-out output models.
    """
    drivers = {setting.name for setting in config["models"] if setting.tables == "driver"}
    types = JUDGED_TYPES[True] if candidates else JUDGED_TYPES[bool(release)]
    found = {}
    for path, candidate in signoffbench.built_files(corner, release, ibis_folder, candidates):
        if candidate != candidates:
            continue
        for model in ibis.read(path).models:
            if model.name in drivers and model.model_type in types:
                found.setdefault(model.name, []).append((path, model, signoffbench.column_at(path, model, corner)))
    if not found:
        where = "candidates file" if candidates else "written file"
        raise LineBenchError(f"no {where} holds an output model of type {' or '.join(types)} at corner "
                             f"{corner.name}, so the line rows have nothing to judge there")
    return found


def cases(config, settings, judged):
    """One case a judged model and load, in the order of config/line.toml."""
    found = []
    for model in judged:
        configuration = next((setting.configuration for setting in config["models"] if setting.name == model), None)
        if configuration is None:
            raise LineBenchError(f"{model} is not a model of config/pad.toml")
        if model not in settings["windows"]:
            raise LineBenchError(f"[line.windows] of {LINE_CONFIG.name} gives no window of {model}")
        found += [Case(model, configuration, load) for load in load_set(settings, 1.0)]
    return found


def transistor_runs(corner, environment, config, settings, folder, judged):
    """Both edges of every case of the judged models at the transistor level, through a fixed pool.

    A two-pad run peaks at about 1.05 GB, so the pool holds at most
    [line.run] pool of them beside the sign-off's other benches.
    """
    loads = load_set(settings, corner.vddio)
    ports = None
    jobs = []
    for case in cases(config, settings, judged):
        run_folder = ngspice.prepare_folder(Path(folder) / case.name)
        if environment.get("header"):
            ports = ports or signoffbench.netlist_ports(environment["netlist"])
        jobs.append((case, deck(case, loads[case.load], corner, environment["netlist"], run_folder, config, settings,
                                environment.get("header"), ports)))

    def one(job):
        case, path = job
        cpu = signoffbench.run_at(path, [f"{case.name}.raw"], corner, LineBenchError)
        found = edges(ngspice.read_raw(path.parent / f"{case.name}.raw"), settings, case.model)
        for name, edge in found.items():
            share = settling(edge)
            if share > SETTLE:
                raise LineBenchError(f"{case.name} {name}: the far end moves by {share:.2%} of its swing over the "
                                     f"last tenth of its window, more than {SETTLE:.0%}: deck {path}")
        return case, found, cpu

    with ThreadPoolExecutor(int(settings["run"]["pool"])) as pool:
        return list(pool.map(one, jobs))


def shared_runs(corner, environment, config, settings, judged):
    """The transistor-level runs of one sign-off run, made once for both line benches.

    The benches bergeron and playback judge the same runs. They may start
    together, so the first to take the lock simulates and the other waits
    for it. The folder lies beside the benches' own, which the sign-off
    empties before every run, and a stamp names the header and netlist it
    was made under.
    """
    folder = Path(environment["dir"]).resolve().parents[2] / "line" / corner.name
    folder.mkdir(parents=True, exist_ok=True)

    # The sign-off heads each bench's netlist wrapper with the bench's own
    # name, so the key leaves out comment lines, which change no run
    key = hashlib.sha256()
    for path in (environment["header"], environment["netlist"]):
        text = Path(path).read_text(errors="replace")
        key.update("\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*")).encode())
    for path in (__file__, DECK, pad.PAD_CONFIG):
        key.update(Path(path).read_bytes())
    key.update(json.dumps([settings, sorted(judged)], sort_keys=True).encode())
    stamp = folder / "done.json"

    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stamp.is_file() and json.loads(stamp.read_text()).get("key") == key.hexdigest():
            found = []
            for case in cases(config, settings, judged):
                raw = ngspice.read_raw(folder / case.name / f"{case.name}.raw")
                found.append((case, edges(raw, settings, case.model), 0.0))
            return found, folder, False
        stamp.unlink(missing_ok=True)
        found = transistor_runs(corner, environment, config, settings, folder, judged)
        stamp.write_text(json.dumps({"key": key.hexdigest()}))
        return found, folder, True


def judged_runs(kind, corner, runs, settings, judged, folder, waveforms=None):
    """(where, Judgement) of every edge, case and judged column, and the CPU seconds.

    judged is judged_columns() of the corner. Where a dict is given, the
    far end of each case, edge and column goes into
    waveforms[(case name, edge, file name, column)].
    """
    judgements, cpu = [], 0.0
    for case, found, _ in runs:
        for path, model, column in judged[case.model]:
            receiver = next((each for each in ibis.read(path).models if each.name == RECEIVER_MODEL), None)
            if receiver is None:
                raise LineBenchError(f"{path} holds no receiver model {RECEIVER_MODEL}")
            load = load_set(settings, getattr(model.voltage_range, column))[case.load]
            for edge in EDGES:
                known = reference(found[edge], edge, corner.vddio)
                stop = settings["windows"][case.model][edge]
                usage = {}
                if kind == "bergeron":
                    result = solver.simulate(model, receiver, column, edge, load, stop)
                    time, far = result.time, result.far
                else:
                    run_folder = Path(folder) / f"{path.parent.name}.{path.stem}.{case.name}.{column}.{edge}"
                    time, _, far = playback.run(path, model.name, column, edge, load, stop, run_folder,
                                                receiver=RECEIVER_MODEL, usage=usage)
                cpu += usage.get("cpu_s", 0.0)
                if waveforms is not None:
                    waveforms[(case.name, edge, path.name, column)] = (time, far)
                judgement = judge(known, time, far, edge)
                where = f"{models.shown(path)} {model.name} {column} {case.load} {edge}"
                print(f"* {kind} {where}: crossing ratio {judgement.crossing:.3f}, peak ratio {judgement.peak:.3f}; "
                      f"{judgement.detail}")
                judgements.append((where, judgement))
    return judgements, cpu


def report(kind, corner, judgements):
    crossing, peak = worst(judgements, "crossing"), worst(judgements, "peak")
    print(f"* {kind} {corner.name}: worst crossing ratio {crossing[0]:.4f} at {crossing[1]}")
    print(f"* {kind} {corner.name}: worst peak ratio {peak[0]:.4f} at {peak[1]}")
    return crossing[0], peak[0]


def run_line(kind, release):
    """Bench bergeron (the project's solver) or playback (ngspice on the written .ibs) at one corner."""
    if kind not in ("bergeron", "playback"):
        raise LineBenchError(f"unknown line bench {kind}: give bergeron or playback")
    environment = signoffbench.environment()
    corner = pad.corner(environment["corner"])
    if abs(float(environment["vddio"]) - corner.vddio) > 1e-9 or abs(float(environment["vdd"]) - corner.vccd) > 1e-9:
        raise LineBenchError(f"signoff's corner {environment['corner']} differs from the limits file")
    config = pad.pad_config()
    settings = line_config()
    judged = judged_columns(corner, config, release)
    for name, found in judged.items():
        print(f"* {corner.name}: judging {name} of {', '.join(models.shown(path) for path, _, _ in found)}")
    runs, folder, simulated = shared_runs(corner, environment, config, settings, judged)
    transistor = sum(cpu for _, _, cpu in runs)
    if simulated:
        for case, _, cpu in runs:
            print(f"* transistor level {case.name}: {cpu:.1f} CPU s")
    else:
        print(f"* transistor-level runs of {folder} made by the other line bench")

    judgements, cpu = judged_runs(kind, corner, runs, settings, judged, environment["dir"])
    crossing, peak = report(kind, corner, judgements)
    print(f"crossing_error_ratio = {crossing:.6g}")
    print(f"peak_error_ratio = {peak:.6g}")
    print(f"cases = {len(judgements)}")
    print(f"cpu_s = {cpu + transistor:.1f}")


def main(argv=None):
    """Both line benches at named corners outside the sign-off, on the kit's own model library."""
    from .. import plots

    parser = argparse.ArgumentParser(prog="python3 -m erpadcurves.line.bench")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--release", action="store_true", help="judge every written file that holds the corner")
    parser.add_argument("--candidates", action="store_true",
                        help="judge the left-out output models of the candidates files instead")
    parser.add_argument("--loads", type=Path, help="a TOML file whose [line.loads] replace those of config/line.toml")
    parser.add_argument("--folder", default="build/line/runs")
    arguments = parser.parse_args(argv)
    netlist_path = Path("build/netlist") / f"{netlist.TOP}.spice"
    try:
        config, settings = pad.pad_config(), line_config()
        if arguments.loads:
            settings["load_file"] = str(arguments.loads)
        if not netlist_path.is_file():
            raise LineBenchError(f"{netlist_path} is missing: run the netlist command first")
        for name in arguments.corners:
            corner = pad.corner(name)
            folder = Path(arguments.folder) / corner.name
            environment = {"netlist": str(netlist_path.resolve()), "header": None}
            judged = judged_columns(corner, config, arguments.release, arguments.candidates)
            runs = transistor_runs(corner, environment, config, settings, folder, judged)
            for case, _, cpu in runs:
                print(f"* transistor level {corner.name} {case.name}: {cpu:.1f} CPU s")
            drawn = {}
            for kind in ("bergeron", "playback"):
                drawn[kind] = {}
                judgements, _ = judged_runs(kind, corner, runs, settings, judged, folder / kind, drawn[kind])
                report(kind, corner, judgements)
            for path in plots.line(corner.name, runs, drawn, Path("build/line/plots")):
                print(f"* plot {path}")
    except (LineBenchError, solver.LineError, ngspice.SpiceError, vt.VTError, pad.ConfigError, ibis.IbisError,
            signoffbench.BenchError, OSError, ValueError) as error:
        print(f"line bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
