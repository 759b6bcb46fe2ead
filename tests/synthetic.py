# ----------------------------------------------------------------------
# synthetic.py    Synthetic clamp curves and corner sessions
# ----------------------------------------------------------------------

import json

import numpy as np

from erpadcurves import iv, ngspice, pad, sweep, vt

NGSPICE       = "ngspice-45"
BOLTZMANN     = 8.617333e-5        # eV/K
EMISSION      = 1.077              # clamp diodes
GND_SERIES    = 0.8                # Ohm
POWER_SERIES  = 0.7                # Ohm

CONFIGURATIONS = ("strong", "slow", "pullup")

# Drive scale by process. The swapped set makes ss the strongest.
DRIVE    = {"ss": 0.70, "tt": 1.00, "ff": 1.40}
SWAPPED  = {"ss": 1.40, "tt": 1.00, "ff": 0.70}

# Share of the strong drive in each configuration
SHARE    = {"strong": 1.00, "slow": 0.45, "pullup": 1.00}

# Clamp leakage by process, ordered against the drive
LEAKAGE  = {"ss": 3.0,  "tt": 1.0,  "ff": 0.4}

# C_comp by process, F, in no order of strength
CCOMP_F  = {"ss": 4.3e-12, "tt": 4.6e-12, "ff": 4.1e-12}

# Pull-up resistor of the pullup configuration at 25 C, Ohm
PULLUP_OHM = {"ss": 6200.0, "tt": 4800.0, "ff": 3900.0}


# ----------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------

def diode(forward, slope, saturation=1e-15, series=0.75):
    # Series resistance keeps the clamp finite past the knee, as in the kit's
    # ESD devices. The junction voltage is found by bisection.
    low, high = np.minimum(forward, 0.0), np.maximum(forward, 0.0)
    for _ in range(100):
        junction = (low + high) / 2
        excess = junction + series * saturation * np.expm1(np.minimum(junction / slope, 700)) - forward
        low, high = np.where(excess < 0, junction, low), np.where(excess < 0, high, junction)
    return saturation * np.expm1((low + high) / 2 / slope)


def drive_scale(corner, drive, configuration="strong"):
    return SHARE[configuration] * drive[corner.process] * (1 - 0.0015 * (corner.temperature - 25))


def pullup_ohm(corner):
    return PULLUP_OHM[corner.process] * (1 + 0.002 * (corner.temperature - 25))


def clamps_of(corner, v):
    slope = EMISSION * BOLTZMANN * (corner.temperature + 273.15)
    leak = LEAKAGE[corner.process] * (1 + 0.01 * (corner.temperature + 40))
    gnd = -diode(-v, slope, 1.0e-15 * leak, GND_SERIES) + 1.0e-7 * leak * v
    power = diode(v - corner.vddio, slope, 1.2e-15 * leak, POWER_SERIES) + 1.3e-7 * leak * (v - corner.vddio)
    return gnd, power


def drivers(corner, v, drive, configuration):
    """(pull-down, pull-up) pad currents of one configuration while enabled."""
    vcc = corner.vddio
    scale = drive_scale(corner, drive, configuration)
    down = 0.045 * scale * (np.tanh(v / 0.8) + 0.04 * v)
    if configuration == "pullup":
        return down, (v - vcc) / pullup_ohm(corner)
    return down, -0.035 * scale * (np.tanh((vcc - v) / 1.0) + 0.05 * (vcc - v))


# ----------------------------------------------------------------------
# Corner session
# ----------------------------------------------------------------------

def sweeps(index, corner, drives):
    """Pad, ground and power currents of every configuration and state on the corner's lattice.

    drives gives the drive set of each configuration.
    """
    v = sweep.grid_mv(corner.vddio) / 1000
    gnd, power = clamps_of(corner, v)
    clamps = gnd + power

    # Input buffer crossover shows in both supply groups of the in-use
    # sweeps but never at the pad. The INP_DIS=1 sweep differs at the pad
    # by a few nA, as the split difference.
    crossover = 1e-4 * np.exp(-((v - corner.vddio / 2) / 0.3) ** 2)
    arrays = {"v": v}
    for position, configuration in enumerate(CONFIGURATIONS):
        down, up = drivers(corner, v, drives[configuration], configuration)
        split = split_nanoamps(index, position) * 1e-9 * np.tanh(v)
        for state, (pad, ground, supply) in {
            "three_stated":         (clamps,         gnd + crossover,        power - crossover),
            "three_stated_inp_dis": (clamps + split, gnd + split,            power),
            "enabled_low":          (clamps + down,  gnd + down + crossover, power - crossover),
            "enabled_high":         (clamps + up,    gnd + crossover,        power + up - crossover),
        }.items():
            key = f"{configuration}.{state}"
            arrays[f"{key}.i_pad"], arrays[f"{key}.i_ground"], arrays[f"{key}.i_power"] = pad, ground, supply
    return arrays


def split_nanoamps(index, position):
    return 1 + index + 10 * position


def displacement(index, position, order, corner):
    # The largest magnitude is negative in every other corner and configuration.
    grid = sweep.grid_mv(corner.vddio)
    holds = sweep.hold_points_mv(corner.vddio, grid)
    return {f"{point / 1000:g}": (-1) ** (hold + index + position)
            * (1 + 0.1 * index + 0.37 * order + 0.05 * hold + 0.2 * position) * 1e-6
            for hold, point in enumerate(holds)}


def ramp_seconds(index, position, order):
    return 30.0 + 3 * index + 7 * position + 0.5 * order


def trip(index, corner):
    vinh = 0.5 * corner.vccd + 0.25 + 0.0004 * corner.temperature + 0.003 * index
    hysteresis = 0.21 + 0.002 * index
    return {"vinh_v": vinh, "vinl_v": vinh - hysteresis, "hysteresis_v": hysteresis, "level_v": corner.vccd / 2,
            "configuration": "pullup", "rising": "three_stated", "falling": "enabled_high"}


def report(index, corner):
    ramps = {}
    for position, configuration in enumerate(CONFIGURATIONS):
        for order, state in enumerate(iv.STATES):
            ramps[f"{configuration}.{state}"] = {
                "configuration": configuration, "state": state,
                "cpu_s": ramp_seconds(index, position, order), "points": 1800 + 10 * order,
                "descending": (configuration, state) == ("pullup", "enabled_high"),
                "displacement_a": displacement(index, position, order, corner), "unassigned_current_a": 2e-12,
            }
    return {
        "corner": corner.name,
        "c_comp_f": CCOMP_F[corner.process] * (1 + 4e-4 * corner.temperature),
        "ramps": ramps,
        "trip": trip(index, corner),
        "library": f"$PDK_ROOT/{ngspice.LIBRARY} section {corner.process}",
        "process": corner.process,
        "temperature_c": corner.temperature,
        "ngspice": NGSPICE,
        "cpu_s": sum(ramp["cpu_s"] for ramp in ramps.values()) + 40.0,
    }


# ----------------------------------------------------------------------
# V-t runs
# ----------------------------------------------------------------------

# Edge time constant by process, s, and the delay from the OUT 50 % point
TAU_S   = {"ss": 1.6e-9, "tt": 1.1e-9, "ff": 0.8e-9}
DELAY_S = 0.6e-9
SAMPLES = 600


def fixture_level(corner, arrays, configuration, state, fixture):
    """Pad voltage where the swept current meets the fixture's load line."""
    v, current = arrays["v"], arrays[f"{configuration}.{state}.i_pad"]
    level = 0.0 if fixture == "gnd" else corner.vddio
    excess = current - (level - v) / 50.0
    index = int(np.flatnonzero(excess >= 0)[0])
    share = -excess[index - 1] / (excess[index] - excess[index - 1])
    return float(v[index - 1] + share * (v[index] - v[index - 1]))


def waveforms(index, corner, arrays):
    """Exponential edges between the DC levels of the swept states into each fixture."""
    config = pad.pad_config()
    found = {}
    for run in vt.runs_of(config):
        ends = {state: fixture_level(corner, arrays, run.configuration, state, run.fixture)
                for state in ("enabled_low", "enabled_high")}
        start, end = (ends["enabled_low"], ends["enabled_high"]) if run.edge == "rising" else (
            ends["enabled_high"], ends["enabled_low"])
        length = vt.window(config, run.configuration, run.edge)
        time = np.concatenate([[0.0], np.geomspace(1e-12, length, SAMPLES)])
        tau = TAU_S[corner.process] * (1 + 0.05 * index) * (2.0 if run.configuration == "slow" else 1.0)
        moved = -np.expm1(-np.maximum(time - DELAY_S, 0.0) / tau)
        found[f"{run.name}.time"], found[f"{run.name}.v"] = time, start + (end - start) * moved
    return found


def write_session(folder, index, corner, drives):
    folder.mkdir(parents=True, exist_ok=True)
    arrays = sweeps(index, corner, drives)
    np.savez_compressed(folder / "sweeps.npz", **arrays)
    (folder / "report.json").write_text(json.dumps(report(index, corner), indent=1) + "\n")
    (folder / "vt").mkdir(exist_ok=True)
    np.savez_compressed(folder / "vt" / "vt.npz", **waveforms(index, corner, arrays))
    return folder
