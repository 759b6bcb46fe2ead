# ----------------------------------------------------------------------
# sweep.py    Per-corner ngspice session of pad ramps
# ----------------------------------------------------------------------

import json
import shutil
import string
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

import numpy as np

from . import netlist, ngspice
from .iv import Sweep

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gpiov2.limits.toml"
PAD_CONFIG = ROOT / "config" / "pad.toml"

# ----------------------------------------------------------------------
# Ramp schedule
# ----------------------------------------------------------------------

START_MV = -4200
STOP_MV = 7200
FINE_MV = 2
COARSE_MV = 20
KNEE_LOW_MV = (-1200, -200)
KNEE_HIGH_MV = (200, 1200)          # above VDDIO

# The pad current on arrival at a pause exceeds the settled one in
# proportion to the ramp rate: 0.8 mA at 4 V/us, 69 uA at 0.4 V/us and
# 8 uA at 0.05 V/us (enabled low, 1.65 V, tt 25 C). At 0.02 V/us the
# enabled ramps still reached 8.8 uA against the 10 uA limit (ss 125 C),
# so the rate is 0.01 V/us. The run is no longer, because each stretch's
# largest step grows with the ramp's period.
RATE_V_PER_S = 0.01e6
HOLD_S = 200e-9
CCOMP_RAMP_S = 10e-9


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vccd: float
    vddio: float
    temperature: float


def corners(path=None):
    path = path or LIMITS
    data = tomllib.loads(Path(path).read_text())
    found = []
    for entry in data.get("corner", []):
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["params"]["vddio"]),
                            float(entry["temp"])))
    if not found:
        raise ValueError(f"{path} lists no corners")
    return found


def corner(name, path=None):
    for each in corners(path):
        if each.name == name:
            return each
    raise ValueError(f"no corner {name} in {path or LIMITS}")


def pad_config(path=None):
    return tomllib.loads(Path(path or PAD_CONFIG).read_text())


def zones_mv(vddio, offset_mv=0, bounds_mv=(START_MV, STOP_MV)):
    """(first, last, lattice step) in mV of each stretch of the sweep, in rising order."""
    vcc_mv = int(round(vddio * 1000))
    if vcc_mv % COARSE_MV:
        raise ValueError(f"VDDIO {vddio} V is not on the {COARSE_MV} mV lattice")
    edges = [START_MV, KNEE_LOW_MV[0], KNEE_LOW_MV[1], vcc_mv + KNEE_HIGH_MV[0], vcc_mv + KNEE_HIGH_MV[1], STOP_MV]
    steps = [COARSE_MV, FINE_MV, COARSE_MV, FINE_MV, COARSE_MV]
    zones = []
    for first, last, step in zip(edges[:-1], edges[1:], steps):
        first, last = max(first + offset_mv, bounds_mv[0]), min(last + offset_mv, bounds_mv[1])
        if last > first:
            zones.append((first, last, step))
    return zones


def zone_points(zone):
    first, last, step = zone
    points = list(range(first, last, step))
    return np.array(points + [last])


def grid_mv(vddio, offset_mv=0, bounds_mv=(START_MV, STOP_MV)):
    """Lattice of pad voltages in mV: fine through both clamp knees, coarse elsewhere."""
    return np.unique(np.concatenate([zone_points(zone) for zone in zones_mv(vddio, offset_mv, bounds_mv)]))


def hold_points_mv(vddio, grid):
    """Lattice points where the ramp pauses to show its displacement current."""
    vcc_mv = int(round(vddio * 1000))
    wanted = [-0.9 * vcc_mv, -600, 0.5 * vcc_mv, vcc_mv + 600, 1.8 * vcc_mv]
    return sorted({int(grid[np.argmin(abs(grid - value))]) for value in wanted})


@dataclass
class Leg:
    times: np.ndarray      # PWL corners
    volts: np.ndarray
    step: float            # largest time step, one lattice step of the ramp


def legs(vddio, holds=(), rate=RATE_V_PER_S, hold=HOLD_S, descending=False, offset_mv=0,
         bounds_mv=(START_MV, STOP_MV)):
    """One transient per stretch, each starting from its own operating point.

    Separate transients let each stretch have its own largest time step, so the
    coarse stretches take one step per lattice point at the same slow ramp rate.
    """
    found = []
    zones = zones_mv(vddio, offset_mv, bounds_mv)
    for zone in (zones[::-1] if descending else zones):
        points = zone_points(zone)
        if descending:
            points = points[::-1]
        step = zone[2] / 1000 / rate
        times, volts, now = [0.0, hold], [points[0] / 1000] * 2, hold
        for index in range(1, len(points)):
            point = int(points[index])
            now += abs(point - int(points[index - 1])) / 1000 / rate
            if point in holds or index == len(points) - 1:
                times.append(now)
                volts.append(point / 1000)
            if point in holds and index < len(points) - 1:
                now += hold
                times.append(now)
                volts.append(point / 1000)
        found.append(Leg(np.array(times), np.array(volts), step))
    return found


def pwl_vector(leg):
    return "[ " + " ".join(f"{time:.6e} {volt:.4f}" for time, volt in zip(leg.times, leg.volts)) + " ]"


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def node(port):
    return port.lower().replace("[", "").replace("]", "")


def level(name, corner):
    return {"vddio": corner.vddio, "vccd": corner.vccd, "0": 0.0}[name]


def sources(config, configuration, corner):
    lines = ["* supplies"]
    for pin, value in config["supplies"].items():
        lines.append(f"V{node(pin):<18} {node(pin):<18} 0 {level(value, corner):g}")
    lines.append("* static control pins")
    for pin, value in config["static"].items():
        lines.append(f"V{node(pin):<18} {node(pin):<18} 0 {level(value, corner):g}")
    lines.append(f"* {configuration} configuration")
    for pin, value in config["configuration"][configuration].items():
        if pin not in ("model", "model_type", "description", "enable"):
            lines.append(f"V{node(pin):<18} {node(pin):<18} 0 {level(value, corner):g}")
    lines.append("* switched pins")
    for pin in config["state"]["three_stated"]:
        lines.append(f"V{node(pin):<18} {node(pin):<18} 0 0")
    return "\n".join(lines)


def instance(ports):
    nodes = [node(port) for port in ports]
    lines = ["Xdut"]
    for index in range(0, len(nodes), 8):
        lines.append("+ " + " ".join(nodes[index:index + 8]))
    lines.append(f"+ {netlist.TOP}")
    return "\n".join(lines)


def saved_vectors(config):
    supplies = [f"i(v{node(pin)})" for pin in config["supplies"]]
    return ["v(pad)", "i(vpad)", *supplies]


def state_runs(config, corner, states, ramp):
    lines = []
    vectors = " ".join(saved_vectors(config))
    for state in states:
        lines.append(f"* {state}")
        for pin, value in config["state"][state].items():
            lines.append(f"alter v{node(pin)} dc={level(value, corner):g}")
        for index, leg in enumerate(ramp):
            lines.append(f"alter @vpad[pwl] = {pwl_vector(leg)}")
            lines.append(f"tran {leg.step:.3e} {leg.times[-1]:.6e} 0 {leg.step:.3e}")
            lines.append(f"write {state}.{index}.raw {vectors}")
            lines.append("destroy all")
    return lines


def ccomp_run(config, corner):
    """Driver off, pad ramped from 0 to VDDIO."""
    ramp = f"[ 0 0 {CCOMP_RAMP_S:.3e} 0 {2 * CCOMP_RAMP_S:.3e} {corner.vddio:g} {6 * CCOMP_RAMP_S:.3e} {corner.vddio:g} ]"
    lines = ["* c_comp"]
    for pin, value in config["state"]["three_stated"].items():
        lines.append(f"alter v{node(pin)} dc={level(value, corner):g}")
    lines.append(f"alter @vpad[pwl] = {ramp}")
    lines.append(f"tran 10p {6 * CCOMP_RAMP_S:.3e} 0 100p")
    lines.append("write ccomp.raw v(pad) i(vpad)")
    return lines


def render(template, **fields):
    text = resources.files("erpadcurves").joinpath("decks", template).read_text()
    return string.Template(text).substitute(fields)


# ----------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------

def copy_dut(source, folder):
    destination = Path(folder) / "dut.spice"
    shutil.copyfile(source, destination)
    return destination


def subckt_ports(path):
    found = netlist.subcircuits(Path(path).read_text())
    line = found[netlist.TOP.lower()][1][0]
    return line.split()[2:]


def session_deck(corner, configuration, dut, states, folder, config):
    grid = grid_mv(corner.vddio)
    ramp = legs(corner.vddio, set(hold_points_mv(corner.vddio, grid)))
    runs = state_runs(config, corner, states, ramp) + ccomp_run(config, corner)
    deck = render(
        "iv_session.sp",
        configuration=configuration, corner=corner.name, library=ngspice.library_path(), section=corner.process,
        dut=Path(dut).name, temperature=f"{corner.temperature:g}", vccd=f"{corner.vccd:g}", vddio=f"{corner.vddio:g}",
        sources=sources(config, configuration, corner), instance=instance(subckt_ports(dut)),
        saved=" ".join(saved_vectors(config)), runs="\n".join(runs),
    )
    path = Path(folder) / "session.sp"
    path.write_text(deck)
    return path, grid, ramp


def raw_names(state, ramp):
    return [f"{state}.{index}.raw" for index in range(len(ramp))]


def on_lattice(raws, grid, ramp):
    """Every recorded vector resampled onto the lattice along the ramp.

    The simulated points lie at most one lattice step apart. Samples inside a pause
    are dropped, so each voltage keeps the sample taken on arrival.
    """
    pieces = []
    for raw, leg in zip(raws, ramp):
        expected = np.interp(raw["time"], leg.times, leg.volts)
        if np.max(abs(raw["v(pad)"] - expected)) > 1e-6:
            raise ngspice.SpiceError("the pad voltage departs from the ramp")
        pieces.append(raw)
    joined = {name: np.concatenate([piece[name] for piece in pieces]) for name in pieces[0] if name != "time"}
    pad = joined["v(pad)"]
    direction = np.sign(ramp[-1].volts[-1] - ramp[0].volts[0])
    along = direction * pad
    if np.any(np.diff(along) < -1e-9):
        raise ngspice.SpiceError("the pad voltage turns back along the ramp")
    keep = np.concatenate([[True], np.diff(along) > 1e-9])
    kept = along[keep]
    wanted = direction * grid / 1000
    if wanted.min() < kept[0] - 1e-9 or wanted.max() > kept[-1] + 1e-9:
        raise ngspice.SpiceError("the ramp does not span the lattice")
    return {name: np.interp(wanted, kept, values[keep]) for name, values in joined.items()}


def hold_displacement(raws, ramp):
    """Current on arrival at each pause less the current at its end, by pad voltage."""
    found = {}
    for raw, leg in zip(raws, ramp):
        time, current = raw["time"], -raw["i(vpad)"]
        for index in range(2, len(leg.times) - 1):
            if leg.volts[index] == leg.volts[index + 1]:
                arrive = int(np.argmin(abs(time - leg.times[index])))
                leave = int(np.argmin(abs(time - leg.times[index + 1])))
                found[f"{leg.volts[index]:g}"] = float(current[arrive] - current[leave])
    return found


def currents(samples, config):
    pad = -samples["i(vpad)"]
    ground = sum(samples[f"i(v{node(pin)})"] for pin in config["groups"]["ground"])
    power = sum(samples[f"i(v{node(pin)})"] for pin in config["groups"]["power"])
    return pad, ground, power


def run_corner(corner, configuration, netlist_path, folder, states=None, config=None):
    """Simulate one corner and write sweeps.npz and report.json in its folder."""
    config = config or pad_config()
    states = states or list(config["state"])
    folder = ngspice.prepare_folder(folder)
    dut = copy_dut(netlist_path, folder)
    deck, grid, ramp = session_deck(corner, configuration, dut, states, folder, config)
    expect = [name for state in states for name in raw_names(state, ramp)] + ["ccomp.raw"]
    usage = {}
    log = ngspice.run(deck, folder, expect=expect, usage=usage)

    seen = ngspice.temperatures(log)
    if seen != [corner.temperature]:
        raise ngspice.SpiceError(f"{deck}: ran at {seen} C, expected {corner.temperature:g} C")

    arrays, displacement, unassigned, simulated = {"v": grid / 1000}, {}, {}, {}
    for state in states:
        raws = [ngspice.read_raw(folder / name) for name in raw_names(state, ramp)]
        samples = on_lattice(raws, grid, ramp)
        pad, ground, power = currents(samples, config)
        for pin in config["supplies"]:
            arrays[f"{state}.supply.{node(pin)}"] = samples[f"i(v{node(pin)})"]
        arrays[f"{state}.i_pad"], arrays[f"{state}.i_ground"], arrays[f"{state}.i_power"] = pad, ground, power
        displacement[state] = hold_displacement(raws, ramp)
        simulated[state] = int(sum(len(raw["time"]) for raw in raws))
        unassigned[state] = float(np.max(abs(pad - ground - power)))
        for name in raw_names(state, ramp):
            (folder / name).unlink()

    # The static current is taken with the input buffer off, whose sweep has no
    # switching charge of the buffer in it.
    capacitance = ccomp(ngspice.read_raw(folder / "ccomp.raw"), grid / 1000, arrays["three_stated_inp_dis.i_pad"],
                        corner.vddio)
    (folder / "ccomp.raw").unlink()
    np.savez_compressed(folder / "sweeps.npz", **arrays)

    report = {
        "corner": corner.name, "configuration": configuration, "process": corner.process,
        "temperature_c": corner.temperature, "temperatures_simulated_c": seen,
        "vccd_v": corner.vccd, "vddio_v": corner.vddio,
        "library": f"{ngspice.library_path()} section {corner.process}",
        "model_files": ngspice.library_files(corner.process),
        "ngspice": ngspice.version(), "netlist": str(netlist_path), "cpu_s": usage["cpu_s"],
        "grid_points": int(len(grid)), "simulated_points": simulated, "states": states,
        "displacement_a": displacement,
        "largest_displacement_a": max(abs(value) for each in displacement.values() for value in each.values()),
        "unassigned_current_a": unassigned,
        "c_comp_f": capacitance,
    }
    (folder / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    return report


def ccomp(raw, grid_v, static_current, vddio):
    """Charge into the pad over the 0 to VDDIO ramp, less the static current, over the swing."""
    time, volts, current = raw["time"], raw["v(pad)"], -raw["i(vpad)"]
    static = np.interp(volts, grid_v, static_current)
    charge = np.trapezoid(current - static, time)
    if abs(volts[-1] - vddio) > 1e-6 or abs(volts[0]) > 1e-6:
        raise ngspice.SpiceError("C_comp ramp did not span 0 to VDDIO")
    return float(charge / vddio)


def load_sweeps(folder, states=None):
    data = np.load(Path(folder) / "sweeps.npz")
    found = {key.split(".")[0] for key in data.files if "." in key}
    states = states or sorted(found)
    return {
        state: Sweep(data["v"], data[f"{state}.i_pad"], data[f"{state}.i_ground"], data[f"{state}.i_power"])
        for state in states
    }
