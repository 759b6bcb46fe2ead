# ----------------------------------------------------------------------
# test_models.py    IBIS assembly from stored corner sweeps
# ----------------------------------------------------------------------

import json
import re
import shutil
import tomllib

import numpy as np
import pytest

from erpadcurves import ibis, iv, models, ngspice, report, sweep
from synthetic import diode

CONFIGURATION = "strong"
MODEL         = "gpiov2_strong"
NGSPICE       = "ngspice-45"
UNKNOWN       = "tt_085C_3v30"     # absent from the limits file

BOLTZMANN     = 8.617333e-5        # eV/K
EMISSION      = 1.077              # clamp diodes
GND_SERIES    = 0.8                # Ohm
POWER_SERIES  = 0.7                # Ohm

# Drive scale by process. The swapped set makes ss the strongest.
DRIVE    = {"ss": 0.70, "tt": 1.00, "ff": 1.40}
SWAPPED  = {"ss": 1.40, "tt": 1.00, "ff": 0.70}

# Clamp leakage by process, ordered against the drive
LEAKAGE  = {"ss": 3.0,  "tt": 1.0,  "ff": 0.4}

# C_comp by process, F, in no order of strength
CCOMP_F  = {"ss": 4.3e-12, "tt": 4.6e-12, "ff": 4.1e-12}

RELATIVE = 0.02
FLOOR    = 100e-6                  # A
DIGITS   = 1e-6                    # relative rounding of a written value


# ----------------------------------------------------------------------
# Synthetic corners
# ----------------------------------------------------------------------

def drive_scale(corner, drive):
    return drive[corner.process] * (1 - 0.0015 * (corner.temperature - 25))


def synthetic(index, corner, drive):
    """Pad, ground and power currents of the four states on the corner's own lattice."""
    v = sweep.grid_mv(corner.vddio) / 1000
    vcc, temperature = corner.vddio, corner.temperature
    slope = EMISSION * BOLTZMANN * (temperature + 273.15)
    leak = LEAKAGE[corner.process] * (1 + 0.01 * (temperature + 40))
    scale = drive_scale(corner, drive)

    # clamps to VSSIO and VDDIO
    gnd = -diode(-v, slope, 1.0e-15 * leak, GND_SERIES) + 1.0e-7 * leak * v
    power = diode(v - vcc, slope, 1.2e-15 * leak, POWER_SERIES) + 1.3e-7 * leak * (v - vcc)

    # saturating drivers
    down = 0.045 * scale * (np.tanh(v / 0.8) + 0.04 * v)
    up = -0.035 * scale * (np.tanh((vcc - v) / 1.0) + 0.05 * (vcc - v))

    # Input buffer crossover shows in both supply groups of the in-use
    # sweeps but never at the pad. The INP_DIS=1 sweep differs at the pad
    # by a few nA, as the split difference.
    crossover = 1e-4 * np.exp(-((v - vcc / 2) / 0.3) ** 2)
    split = (1 + index) * 1e-9 * np.tanh(v)
    clamps = gnd + power

    arrays = {"v": v}
    for state, (pad, ground, supply) in {
        "three_stated":         (clamps,         gnd + crossover,        power - crossover),
        "three_stated_inp_dis": (clamps + split, gnd + split,            power),
        "enabled_low":          (clamps + down,  gnd + down + crossover, power - crossover),
        "enabled_high":         (clamps + up,    gnd + crossover,        power + up - crossover),
    }.items():
        arrays[f"{state}.i_pad"], arrays[f"{state}.i_ground"], arrays[f"{state}.i_power"] = pad, ground, supply
    return arrays


def expected_tables(arrays):
    """Tables by pad voltage from the method's own definitions."""
    three = arrays["three_stated.i_pad"]
    return {
        "gnd_clamp":   arrays["three_stated_inp_dis.i_ground"],
        "power_clamp": three - arrays["three_stated_inp_dis.i_ground"],
        "pulldown":    arrays["enabled_low.i_pad"] - three,
        "pullup":      arrays["enabled_high.i_pad"] - three,
    }


def displacement(index, corner):
    # The largest magnitude is negative in every other corner.
    grid = sweep.grid_mv(corner.vddio)
    holds = sweep.hold_points_mv(corner.vddio, grid)
    return {state: {f"{point / 1000:g}": (-1) ** (position + index) * (1 + 0.1 * index + 0.37 * order + 0.05 * position) * 1e-6
                    for position, point in enumerate(holds)}
            for order, state in enumerate(iv.STATES)}


def corner_report(index, corner):
    return {
        "corner": corner.name,
        "c_comp_f": CCOMP_F[corner.process] * (1 + 4e-4 * corner.temperature),
        "displacement_a": displacement(index, corner),
        "library": f"$PDK_ROOT/{ngspice.LIBRARY} section {corner.process}",
        "process": corner.process,
        "temperature_c": corner.temperature,
        "ngspice": NGSPICE,
    }


def run_folder(build, name):
    return build / "runs" / CONFIGURATION / name


def write_build(build, drive=DRIVE):
    for index, corner in enumerate(sweep.corners()):
        folder = run_folder(build, corner.name)
        folder.mkdir(parents=True, exist_ok=True)
        np.savez_compressed(folder / "sweeps.npz", **synthetic(index, corner, drive))
        (folder / "report.json").write_text(json.dumps(corner_report(index, corner), indent=1) + "\n")
    return build


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = write_build(tmp_path_factory.mktemp("build"))
    summary, _ = models.build(build, CONFIGURATION)
    return build, summary, DRIVE


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    build = write_build(tmp_path_factory.mktemp("swapped"), SWAPPED)
    summary, _ = models.build(build, CONFIGURATION)
    return build, summary, SWAPPED


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

CORNERS = {corner.name: (index, corner) for index, corner in enumerate(sweep.corners())}
FILES = tomllib.loads(models.IBIS_CONFIG.read_text())["file"]


def read_model(build, name):
    data = ibis.read(build / "ibis" / name)
    assert [model.name for model in data.models] == [MODEL]
    return data.models[0]


def arrays_of(name, drive=DRIVE):
    index, corner = CORNERS[name]
    return synthetic(index, corner, drive)


def column_value(table, column, voltage):
    return float(np.interp(voltage, table.voltage, getattr(table, column)))


def between_rows(rows, points, target):
    """Swept point nearest the middle of the table interval that holds target."""
    upper = int(np.searchsorted(rows, target))
    low, high = rows[upper - 1], rows[upper]
    inside = points[(points > low + 1e-6) & (points < high - 1e-6)]
    assert inside.size, f"no swept point between rows {low} and {high}"
    return float(inside[np.argmin(abs(inside - (low + high) / 2))])


def hand_sums(model, column, vcc, v):
    at = lambda table, x: np.interp(x, table.voltage, getattr(table, column))
    clamps = at(model.gnd_clamp, v) + at(model.power_clamp, vcc - v)
    return {"enabled_low": clamps + at(model.pulldown, v),
            "enabled_high": clamps + at(model.pullup, vcc - v),
            "three_stated": clamps}


def hand_ratio(total, swept):
    return np.abs(total - swept) / np.maximum(RELATIVE * np.abs(swept), FLOOR)


# ----------------------------------------------------------------------
# Files written and read back
# ----------------------------------------------------------------------

def test_every_configured_file_is_written_and_read_back(built):
    build, summary, _ = built
    names = [entry["name"] for entry in FILES]
    assert len(names) == 4
    assert sorted(path.name for path in (build / "ibis").iterdir()) == sorted(names)
    assert [entry["file"] for entry in summary["files"]] == names

    for entry in FILES:
        data = ibis.read(build / "ibis" / entry["name"])
        model = data.models[0]
        assert data.file_name == entry["name"]
        assert (model.name, model.model_type) == (MODEL, "3-state")
        for _, attribute in ibis.IV_TABLES:
            assert 2 <= len(getattr(model, attribute).voltage) <= ibis.MAX_IV_ROWS

    stored = json.loads((build / "reports" / f"iv_{CONFIGURATION}.json").read_text())
    assert [entry["file"] for entry in stored["files"]] == names
    assert sorted(stored["corners"]) == sorted(CORNERS)


def test_notes_name_each_corner_run(built):
    build, _, _ = built
    for entry in FILES:
        notes = ibis.read(build / "ibis" / entry["name"]).notes
        for name in (entry["typical"], *entry["others"]):
            corner = CORNERS[name][1]
            assert (f"{name}: {NGSPICE}, sky130.lib.spice section {corner.process}, "
                    f"{corner.temperature:g} C") in notes


# ----------------------------------------------------------------------
# Column order by drive strength
# ----------------------------------------------------------------------

@pytest.mark.parametrize("which", ["built", "swapped"])
def test_columns_follow_drive_strength(which, request):
    build, summary, drive = request.getfixturevalue(which)
    for entry, written in zip(FILES, summary["files"]):
        model = read_model(build, entry["name"])
        others = sorted(entry["others"], key=lambda name: drive_scale(CORNERS[name][1], drive))
        names = {"typ": entry["typical"], "min": others[0], "max": others[1]}
        assert model.corners == ibis.Triple(**names)
        assert written["columns"] == names

        for column, name in names.items():
            index, corner = CORNERS[name]
            arrays = arrays_of(name, drive)
            tables = expected_tables(arrays)
            assert getattr(model.voltage_range, column) == pytest.approx(corner.vddio, abs=1e-9)
            assert getattr(model.temperature_range, column) == pytest.approx(corner.temperature, abs=1e-9)
            assert getattr(model.c_comp, column) == pytest.approx(corner_report(index, corner)["c_comp_f"], rel=DIGITS)
            for _, attribute in ibis.IV_TABLES:
                table = getattr(model, attribute)
                where = corner.vddio - table.voltage if attribute in ("pullup", "power_clamp") else table.voltage
                wanted = np.interp(where, arrays["v"], tables[attribute])
                np.testing.assert_allclose(getattr(table, column), wanted, rtol=DIGITS, atol=1e-15,
                                           err_msg=f"{entry['name']} {attribute} {column}")


def test_swapped_files_hold_the_swapped_columns(built, swapped):
    normal = read_model(built[0], "gpiov2.ibs")
    reverse = read_model(swapped[0], "gpiov2.ibs")
    assert normal.voltage_range == ibis.Triple(3.3, 3.0, 3.6)
    assert reverse.voltage_range == ibis.Triple(3.3, 3.6, 3.0)
    assert normal.temperature_range == ibis.Triple(25.0, 125.0, -40.0)
    assert reverse.temperature_range == ibis.Triple(25.0, -40.0, 125.0)
    assert (normal.c_comp.min, normal.c_comp.max) == (reverse.c_comp.max, reverse.c_comp.min)


# ----------------------------------------------------------------------
# Read-back error ratio
# ----------------------------------------------------------------------

def test_readback_r_of_every_column_is_at_most_half(built, swapped):
    for _, summary, _ in (built, swapped):
        for entry in summary["files"]:
            assert sorted(entry["readback_r"]) == sorted(entry["columns"].values())
            for corner, ratio in entry["readback_r"].items():
                assert np.isfinite(ratio) and 0 < ratio <= 0.5, f"{entry['file']} {corner} r {ratio}"


@pytest.mark.parametrize("name", ["tt_025C_3v30", "ss_125C_3v00"])
def test_readback_r_recomputed_by_hand(built, name):
    build, summary, _ = built
    model = read_model(build, "gpiov2.ibs")
    column = next(key for key in ("typ", "min", "max") if getattr(model.corners, key) == name)
    vcc = CORNERS[name][1].vddio
    arrays = arrays_of(name)
    v = arrays["v"]
    inside = (v >= -vcc - 1e-9) & (v <= 2 * vcc + 1e-9)
    swept = {"enabled_low": arrays["enabled_low.i_pad"], "enabled_high": arrays["enabled_high.i_pad"],
             "three_stated": arrays["three_stated.i_pad"]}

    # whole judged range
    sums = hand_sums(model, column, vcc, v[inside])
    ratios = {state: hand_ratio(sums[state], swept[state][inside]) for state in swept}
    worst = max(ratios, key=lambda state: ratios[state].max())
    entry = summary["files"][0]
    assert entry["readback_r"][name] == pytest.approx(ratios[worst].max(), rel=1e-9)
    state, where = entry["readback_worst"][name]
    assert state == worst and where == pytest.approx(v[inside][np.argmax(ratios[worst])], abs=1e-9)

    # a few points between rows, through the project's own error ratio
    rows = np.union1d(model.pulldown.voltage, vcc - model.pullup.voltage)
    points = np.array([between_rows(rows, v, target) for target in (-1.0, 0.9, vcc + 0.5)])
    picked = np.isin(v, points)
    sums = hand_sums(model, column, vcc, points)
    for state in swept:
        ratio, _ = iv.error_ratio(sums[state], swept[state][picked])
        assert ratio == pytest.approx(hand_ratio(sums[state], swept[state][picked]).max(), rel=1e-12)
        assert ratio <= entry["readback_r"][name]
    assert max(hand_ratio(sums[state], swept[state][picked]).max() for state in swept) > 1e-3


# ----------------------------------------------------------------------
# Full subtraction and the Vcc axis
# ----------------------------------------------------------------------

def pulldown_check(build, target):
    model = read_model(build, "gpiov2.ibs")
    arrays = arrays_of("tt_025C_3v30")
    v = arrays["v"]
    point = between_rows(model.pulldown.voltage, v, target)
    at = lambda key: float(arrays[key][v == point][0])
    low, three = at("enabled_low.i_pad"), at("three_stated.i_pad")
    written = column_value(model.pulldown, "typ", point)
    assert point not in model.pulldown.voltage
    assert written < 0

    # The ground clamp is on, so a clamp counted twice or left in would
    # move the pull-down by far more than 1 %.
    for wrong in (low, low - 2 * three):
        assert abs(wrong - (low - three)) > 0.1 * abs(low - three)
    assert written == pytest.approx(low - three, rel=0.01)


def test_pulldown_is_enabled_low_less_three_stated(built):
    pulldown_check(built[0], -0.9)


def test_pulldown_under_a_conducting_clamp(built):
    pulldown_check(built[0], -2.0)


def test_pullup_is_referenced_to_vcc(built):
    model = read_model(built[0], "gpiov2.ibs")
    arrays = arrays_of("tt_025C_3v30")
    v, vcc = arrays["v"], 3.3

    # Pad 1.5 V above Vcc, where the pull-up takes current into VDDIO.
    pad = between_rows(np.sort(vcc - model.pullup.voltage), v, vcc + 1.5)
    at = lambda key, where: float(arrays[key][np.isclose(v, where, atol=1e-9)][0])
    wanted = at("enabled_high.i_pad", pad) - at("three_stated.i_pad", pad)
    written = column_value(model.pullup, "typ", vcc - pad)
    assert wanted > 0 and written > 0
    assert written == pytest.approx(wanted, rel=0.01)

    # read against the pad voltage instead, the table would be negative
    mistaken = at("enabled_high.i_pad", vcc - pad) - at("three_stated.i_pad", vcc - pad)
    assert mistaken < 0


# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

@pytest.fixture
def copied(built, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(built[0] / "runs", build / "runs")
    return build


def test_missing_sweeps_name_the_corner_folder(copied):
    folder = run_folder(copied, "ss_025C_3v00")
    (folder / "sweeps.npz").unlink()
    with pytest.raises(FileNotFoundError, match=re.escape(str(folder))):
        models.build(copied, CONFIGURATION)


def test_report_without_ccomp_fails(copied):
    path = run_folder(copied, "tt_025C_3v30") / "report.json"
    data = json.loads(path.read_text())
    del data["c_comp_f"]
    path.write_text(json.dumps(data))
    with pytest.raises(KeyError, match="c_comp_f"):
        models.build(copied, CONFIGURATION)


def test_garbled_report_fails(copied):
    (run_folder(copied, "ff_125C_3v60") / "report.json").write_text('{"c_comp_f": 4.1e-12,\n')
    with pytest.raises(json.JSONDecodeError):
        models.build(copied, CONFIGURATION)


@pytest.mark.parametrize("damage", ["state", "nan"])
def test_garbled_sweeps_fail(copied, damage):
    path = run_folder(copied, "tt_n40C_3v30") / "sweeps.npz"
    arrays = dict(np.load(path))
    if damage == "state":
        del arrays["enabled_high.i_pad"]
    else:
        arrays["enabled_low.i_pad"][300] = np.nan
    np.savez_compressed(path, **arrays)
    with pytest.raises((KeyError, iv.IVError)):
        models.build(copied, CONFIGURATION)


def unknown_corner_config(tmp_path):
    text = models.IBIS_CONFIG.read_text()
    assert text.count('typical = "tt_025C_3v30"') == 2
    path = tmp_path / "ibis.toml"
    path.write_text(text.replace('typical = "tt_025C_3v30"', f'typical = "{UNKNOWN}"', 1))
    return path


def test_config_corner_missing_from_limits_fails(copied, tmp_path, monkeypatch):
    monkeypatch.setattr(models.ibis_config, "__defaults__", (unknown_corner_config(tmp_path),))
    with pytest.raises(KeyError, match=UNKNOWN):
        models.build(copied, CONFIGURATION)


def test_patched_config_path_reaches_build(tmp_path, monkeypatch):
    monkeypatch.setattr(models, "IBIS_CONFIG", unknown_corner_config(tmp_path))
    assert models.ibis_config()["file"][0]["typical"] == UNKNOWN


# ----------------------------------------------------------------------
# Corner figures of the summary
# ----------------------------------------------------------------------

def test_summary_corner_figures(built):
    _, summary, _ = built
    signs = set()
    for name, (index, corner) in CORNERS.items():
        figures = summary["corners"][name]
        held = displacement(index, corner)
        for prefix in ("three_stated", "enabled"):
            values = [value for state, each in held.items() if state.startswith(prefix) for value in each.values()]
            largest = max(values, key=abs)
            signs.add(np.sign(largest))
            assert figures[f"{prefix}_displacement_a"] == abs(largest)
        split = (1 + index) * 1e-9 * np.max(np.abs(np.tanh(sweep.grid_mv(corner.vddio) / 1000)))
        assert figures["split_difference_a"] == pytest.approx(split, rel=1e-6)
        assert figures["c_comp_f"] == corner_report(index, corner)["c_comp_f"]
    assert signs == {-1.0, 1.0}


# ----------------------------------------------------------------------
# Markdown report
# ----------------------------------------------------------------------

def table_rows(text, heading):
    section = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]
    rows = [line for line in section.splitlines() if line.startswith("| ")]
    return [[cell.strip() for cell in row.strip("|").split("|")] for row in rows[1:]]


def test_report_has_a_row_per_file_and_corner(built, tmp_path):
    _, summary, _ = built
    path = report.write(summary, tmp_path / "reports" / "iv_strong.md")
    text = path.read_text()
    assert text.startswith(f"# I-V build, {CONFIGURATION} configuration\n")

    files = table_rows(text, "Files")
    assert [row[0] for row in files] == [entry["name"] for entry in FILES]
    for row, entry in zip(files, summary["files"]):
        assert row[1:4] == [entry["columns"][key] for key in ("typ", "min", "max")]
        assert float(row[6]) == pytest.approx(max(entry["readback_r"].values()), abs=5e-4)

    corners = table_rows(text, "Corners")
    assert [row[0] for row in corners] == sorted(CORNERS)
    assert all(row[5].startswith("sky130.lib.spice ") for row in corners)


@pytest.mark.parametrize("ratios, worst", [((0.2, 0.4, 0.1), "ss_125C_3v00"), ((0.4, 0.1, 0.2), "tt_025C_3v30")])
def test_report_names_the_worst_readback_in_both_orders(built, tmp_path, ratios, worst):
    _, summary, _ = built
    entry = dict(summary["files"][0])
    names = list(entry["columns"].values())
    entry["readback_r"] = dict(zip(names, ratios))
    entry["readback_worst"] = {name: ("enabled_low", 0.5 + index) for index, name in enumerate(names)}
    text = report.write({**summary, "files": [entry]}, tmp_path / "iv.md").read_text()
    row = table_rows(text, "Files")[0]
    assert row[6] == "0.400"
    assert row[7] == f"{worst} enabled_low {0.5 + names.index(worst):.3f} V"


@pytest.mark.parametrize("section", ["configuration", "files", "corners"])
def test_report_fails_without_a_section(built, tmp_path, section):
    _, summary, _ = built
    path = tmp_path / "iv.md"
    with pytest.raises(KeyError, match=section):
        report.write({key: value for key, value in summary.items() if key != section}, path)
    assert not path.exists()
