# ----------------------------------------------------------------------
# test_models.py    IBIS assembly from stored corner sessions
# ----------------------------------------------------------------------

import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import synthetic
from erpadcurves import ibis, iv, models, pad, report, vt
from synthetic import CONFIGURATIONS, DRIVE, NGSPICE, SWAPPED

UNKNOWN   = "tt_085C_3v30"     # in neither limits file
RANKED_BY = "strong"
RELATIVE  = 0.02
FLOOR     = 100e-6             # A
DIGITS    = 1e-6               # relative rounding of a written value
COLUMNS   = ("typ", "min", "max")

# Drive set of each configuration
NORMAL    = {configuration: DRIVE for configuration in CONFIGURATIONS}
REVERSED  = {configuration: SWAPPED for configuration in CONFIGURATIONS}
DIFFERENT = {"strong": DRIVE, "slow": DRIVE, "pullup": SWAPPED}

CORNERS   = {corner.name: (index, corner) for index, corner in enumerate(pad.corners(release=True))}
CI_NAMES  = [corner.name for corner in pad.corners()]
SETTINGS  = {setting.name: setting for setting in pad.pad_config()["models"]}

# The four files with every model in each, so that the assembly is judged
# apart from the left-out rule of tests/test_left_out.py
FOUR_FILES = Path(__file__).parent / "cases" / "models" / "four_files.toml"
FILES      = models.ibis_config(FOUR_FILES)["file"]


@pytest.fixture(scope="module", autouse=True)
def four_files():
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(models, "IBIS_CONFIG", FOUR_FILES)
        yield


# ----------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------

def write_build(build, drives, names=CORNERS):
    for name in names:
        index, corner = CORNERS[name]
        synthetic.write_session(build / "runs" / name, index, corner, drives)
    return build


def built_set(tmp_path_factory, label, drives, release, names=CORNERS):
    build = write_build(tmp_path_factory.mktemp(label), drives, names)
    summary, _ = models.build(build, release=release)
    return build, summary, drives


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return built_set(tmp_path_factory, "built", NORMAL, True)


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    return built_set(tmp_path_factory, "swapped", REVERSED, True)


# The CI build gets the sessions of its own three corners only.
@pytest.fixture(scope="module")
def ci(tmp_path_factory):
    return built_set(tmp_path_factory, "ci", NORMAL, False, CI_NAMES)


@pytest.fixture(scope="module")
def differs(tmp_path_factory):
    return built_set(tmp_path_factory, "differs", DIFFERENT, False, CI_NAMES)


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def read_models(build, file_name):
    return {model.name: model for model in ibis.read(build / "ibis" / file_name).models}


def arrays_of(name, drives=NORMAL):
    index, corner = CORNERS[name]
    return synthetic.sweeps(index, corner, drives)


def current(arrays, configuration, state, kind="i_pad"):
    return arrays[f"{configuration}.{state}.{kind}"]


def expected_tables(arrays, setting):
    """Tables by pad voltage from the method's own definitions."""
    configuration = setting.configuration
    gnd = current(arrays, configuration, "three_stated_inp_dis", "i_ground")
    three = current(arrays, configuration, "three_stated")
    high = current(arrays, configuration, "enabled_high")
    if setting.tables == "input":
        return {"gnd_clamp": gnd, "power_clamp": high - gnd}
    return {"gnd_clamp": gnd, "power_clamp": three - gnd,
            "pulldown": current(arrays, configuration, "enabled_low") - three, "pullup": high - three}


def swept(arrays, configuration):
    return {"enabled_low": current(arrays, configuration, "enabled_low"),
            "enabled_high": current(arrays, configuration, "enabled_high"),
            "three_stated": current(arrays, configuration, "three_stated")}


def states_of(setting):
    return ("enabled_high",) if setting.tables == "input" else ("enabled_low", "enabled_high", "three_stated")


def ranked(entry, drives, configuration):
    others = sorted(entry["others"], key=lambda name: synthetic.drive_scale(CORNERS[name][1], drives[configuration],
                                                                            configuration))
    return {"typ": entry["typical"], "min": others[0], "max": others[1]}


def hand_strength(name, drives, configuration):
    arrays = arrays_of(name, drives)
    middle = CORNERS[name][1].vddio / 2
    three = current(arrays, configuration, "three_stated")
    return sum(abs(np.interp(middle, arrays["v"], current(arrays, configuration, state) - three))
               for state in ("enabled_low", "enabled_high"))


def entry_of(name):
    return next(entry for entry in FILES if entry["name"] == name)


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
    if model.pulldown is None:
        return {"enabled_high": clamps}
    return {"enabled_low": clamps + at(model.pulldown, v),
            "enabled_high": clamps + at(model.pullup, vcc - v),
            "three_stated": clamps}


def hand_ratio(total, sweep):
    return np.abs(total - sweep) / np.maximum(RELATIVE * np.abs(sweep), FLOOR)


def judged(name):
    arrays = arrays_of(name)
    vcc = CORNERS[name][1].vddio
    return arrays, (arrays["v"] >= -vcc - 1e-9) & (arrays["v"] <= 2 * vcc + 1e-9)


def column_named(model, name):
    return next(column for column in COLUMNS if getattr(model.corners, column) == name)


# ----------------------------------------------------------------------
# Files written and read back
# ----------------------------------------------------------------------

def check_files(build, summary, names):
    assert sorted(path.name for path in (build / "ibis").iterdir()) == sorted(names)
    assert [entry["file"] for entry in summary["files"]] == names
    assert summary["models"] == list(SETTINGS)

    for name in names:
        data = ibis.read(build / "ibis" / name)
        assert data.file_name == name
        assert [model.name for model in data.models] == list(SETTINGS)
        for model in data.models:
            setting = SETTINGS[model.name]
            assert (model.model_type, model.enable, model.description) == (
                setting.model_type, setting.enable, setting.description)
            for _, attribute in ibis.IV_TABLES:
                table = getattr(model, attribute)
                if setting.tables == "input" and attribute in ("pulldown", "pullup"):
                    assert table is None
                else:
                    assert 2 <= len(table.voltage) <= ibis.MAX_IV_ROWS


def test_release_build_writes_every_configured_file(built):
    build, summary, _ = built
    names = [entry["name"] for entry in FILES]
    assert len(names) == 4
    check_files(build, summary, names)

    stored = json.loads((build / "reports" / "iv.json").read_text())
    assert stored["release"] is True
    assert [entry["file"] for entry in stored["files"]] == names
    assert sorted(stored["corners"]) == sorted(CORNERS)


def test_ci_build_writes_gpiov2_alone(ci, built):
    build, summary, _ = ci
    check_files(build, summary, ["gpiov2.ibs"])
    assert sorted(summary["corners"]) == sorted(CI_NAMES)
    assert json.loads((build / "reports" / "iv.json").read_text())["release"] is False

    # same sessions, same file
    assert (build / "ibis" / "gpiov2.ibs").read_text() == (built[0] / "ibis" / "gpiov2.ibs").read_text()


def test_notes_name_each_corner_run(built):
    build, _, _ = built
    for entry in FILES:
        notes = ibis.read(build / "ibis" / entry["name"]).notes
        for name in (entry["typical"], *entry["others"]):
            corner = CORNERS[name][1]
            assert (f"{name}: {NGSPICE}, sky130.lib.spice section {corner.process}, "
                    f"{corner.temperature:g} C") in notes


# ----------------------------------------------------------------------
# Model assembly
# ----------------------------------------------------------------------

@pytest.mark.parametrize("which", ["built", "swapped", "differs"])
def test_every_model_holds_its_own_configuration(which, request):
    build, summary, drives = request.getfixturevalue(which)
    for written in summary["files"]:
        found = read_models(build, written["file"])
        for column, name in written["columns"].items():
            index, corner = CORNERS[name]
            arrays = arrays_of(name, drives)
            for model_name, setting in SETTINGS.items():
                model = found[model_name]
                assert getattr(model.corners, column) == name
                assert getattr(model.voltage_range, column) == pytest.approx(corner.vddio, abs=1e-9)
                assert getattr(model.temperature_range, column) == pytest.approx(corner.temperature, abs=1e-9)
                assert getattr(model.c_comp, column) == pytest.approx(
                    synthetic.report(index, corner)["c_comp_f"], rel=DIGITS, abs=0)
                for attribute, dense in expected_tables(arrays, setting).items():
                    table = getattr(model, attribute)
                    where = corner.vddio - table.voltage if attribute in ("pullup", "power_clamp") else table.voltage
                    np.testing.assert_allclose(getattr(table, column), np.interp(where, arrays["v"], dense),
                                               rtol=DIGITS, atol=1e-15,
                                               err_msg=f"{written['file']} {model_name} {attribute} {column}")


def test_input_clamps_sum_to_enabled_high_at_every_breakpoint(built):
    build, summary, _ = built
    setting = SETTINGS["gpiov2_in_pullup"]
    for written in summary["files"]:
        model = read_models(build, written["file"])["gpiov2_in_pullup"]
        for column, name in written["columns"].items():
            arrays = arrays_of(name)
            v, vcc = arrays["v"], CORNERS[name][1].vddio
            high = current(arrays, setting.configuration, "enabled_high")
            gnd = current(arrays, setting.configuration, "three_stated_inp_dis", "i_ground")

            # Each written row with the other table's share from the sweep
            for table, pads, other in ((model.gnd_clamp, model.gnd_clamp.voltage, high - gnd),
                                       (model.power_clamp, vcc - model.power_clamp.voltage, gnd)):
                rows = getattr(table, column)
                assert pads.min() >= v[0] and pads.max() <= v[-1]
                error = np.abs(rows + np.interp(pads, v, other) - np.interp(pads, v, high))
                assert np.all(error <= DIGITS * np.abs(rows) + 1e-14), f"{written['file']} {column}"


def test_io_and_input_models_reproduce_their_sweeps(built):
    build, summary, _ = built
    for written in summary["files"]:
        found = read_models(build, written["file"])
        for column, name in written["columns"].items():
            arrays, inside = judged(name)
            v, vcc = arrays["v"][inside], CORNERS[name][1].vddio
            sweeps = swept(arrays, SETTINGS["gpiov2_pullup"].configuration)
            for model_name, states in (("gpiov2_pullup", ("enabled_low", "enabled_high", "three_stated")),
                                       ("gpiov2_in_pullup", ("enabled_high",))):
                sums = hand_sums(found[model_name], column, vcc, v)
                worst = max(hand_ratio(sums[state], sweeps[state][inside]).max() for state in states)
                assert worst <= 0.5, f"{written['file']} {model_name} {name}"
                assert worst == pytest.approx(written["models"][model_name]["readback_r"][name], rel=1e-9)

            # Without the pull-up current the input model would miss the sweep at 0 V.
            clamps_only = expected_tables(arrays, SETTINGS["gpiov2_pullup"])
            zero = np.searchsorted(arrays["v"], 0.0)
            missing = clamps_only["gnd_clamp"][zero] + clamps_only["power_clamp"][zero]
            assert hand_ratio(missing, sweeps["enabled_high"][zero]) > 1


def test_pullup_table_is_the_resistor_current(built):
    build, summary, _ = built
    for written in summary["files"]:
        model = read_models(build, written["file"])["gpiov2_pullup"]
        for column, name in written["columns"].items():
            ohm = synthetic.pullup_ohm(CORNERS[name][1])
            table = model.pullup
            np.testing.assert_allclose(getattr(table, column), -table.voltage / ohm, rtol=DIGITS, atol=1e-12,
                                       err_msg=f"{written['file']} {column}")
            vcc = CORNERS[name][1].vddio
            assert column_value(table, column, vcc) == pytest.approx(-vcc / ohm, rel=DIGITS)


@pytest.mark.parametrize("which", ["built", "swapped"])
def test_thresholds_are_the_trip_points_in_column_order(which, request):
    build, summary, _ = request.getfixturevalue(which)
    for written in summary["files"]:
        trips = [synthetic.trip(*CORNERS[written["columns"][column]]) for column in COLUMNS]
        for model_name, model in read_models(build, written["file"]).items():
            if SETTINGS[model_name].model_type in ("I/O", "Input"):
                for key, triple in (("vinl_v", model.vinl), ("vinh_v", model.vinh)):
                    assert [getattr(triple, column) for column in COLUMNS] == pytest.approx(
                        [trip[key] for trip in trips], rel=DIGITS)
            else:
                assert model.vinl is None and model.vinh is None


# ----------------------------------------------------------------------
# Column order by drive strength
# ----------------------------------------------------------------------

@pytest.mark.parametrize("which, differing", [("built", []), ("swapped", []), ("differs", ["pullup"])])
def test_columns_follow_drive_strength(which, differing, request):
    build, summary, drives = request.getfixturevalue(which)
    for written in summary["files"]:
        entry = entry_of(written["file"])
        names = ranked(entry, drives, RANKED_BY)
        assert written["columns"] == names
        assert written["ranked_by"] == RANKED_BY
        assert written["order_differs"] == differing
        for model in read_models(build, written["file"]).values():
            assert model.corners == ibis.Triple(**names)
        for configuration in CONFIGURATIONS:
            assert written["own_order"][configuration] == ranked(entry, drives, configuration)
            for name, value in written["strength_a"][configuration].items():
                assert value == pytest.approx(hand_strength(name, drives, configuration), rel=1e-9)


def test_swapped_files_hold_the_swapped_columns(built, swapped):
    for model_name in SETTINGS:
        normal = read_models(built[0], "gpiov2.ibs")[model_name]
        reverse = read_models(swapped[0], "gpiov2.ibs")[model_name]
        assert normal.voltage_range == ibis.Triple(3.3, 3.0, 3.6)
        assert reverse.voltage_range == ibis.Triple(3.3, 3.6, 3.0)
        assert normal.temperature_range == ibis.Triple(25.0, 125.0, -40.0)
        assert reverse.temperature_range == ibis.Triple(25.0, -40.0, 125.0)
        assert (normal.c_comp.min, normal.c_comp.max) == (reverse.c_comp.max, reverse.c_comp.min)
        if normal.vinl is not None:
            assert (normal.vinl.min, normal.vinh.max) == (reverse.vinl.max, reverse.vinh.min)


def test_pullup_ranked_otherwise_keeps_the_strong_order(differs):
    build, summary, _ = differs
    written = summary["files"][0]
    own = written["own_order"]["pullup"]
    assert (own["min"], own["max"]) == (written["columns"]["max"], written["columns"]["min"])
    strengths = written["strength_a"]["pullup"]
    assert strengths[written["columns"]["min"]] > strengths[written["columns"]["max"]]

    # The strong order places this configuration's weaker pull-down in the max column.
    model = read_models(build, "gpiov2.ibs")["gpiov2_pullup"]
    assert abs(column_value(model.pulldown, "max", 1.5)) < abs(column_value(model.pulldown, "min", 1.5))


# ----------------------------------------------------------------------
# Read-back error ratio
# ----------------------------------------------------------------------

def test_readback_r_of_every_model_and_column_is_at_most_half(built, swapped, differs):
    for _, summary, _ in (built, swapped, differs):
        for entry in summary["files"]:
            assert list(entry["models"]) == list(SETTINGS)
            for model_name, figures in entry["models"].items():
                assert sorted(figures["readback_r"]) == sorted(entry["columns"].values())
                for corner, ratio in figures["readback_r"].items():
                    assert np.isfinite(ratio) and 0 < ratio <= 0.5, f"{entry['file']} {model_name} {corner} r {ratio}"
                    assert figures["readback_worst"][corner][0] in states_of(SETTINGS[model_name])


@pytest.mark.parametrize("model_name", ["gpiov2_strong", "gpiov2_pullup", "gpiov2_in_pullup"])
@pytest.mark.parametrize("name", ["tt_025C_3v30", "ss_125C_3v00"])
def test_readback_r_recomputed_by_hand(built, model_name, name):
    build, summary, _ = built
    setting = SETTINGS[model_name]
    model = read_models(build, "gpiov2.ibs")[model_name]
    column = column_named(model, name)
    vcc = CORNERS[name][1].vddio
    arrays, inside = judged(name)
    v = arrays["v"]
    sweeps = {state: values for state, values in swept(arrays, setting.configuration).items()
              if state in states_of(setting)}

    # whole judged range
    sums = hand_sums(model, column, vcc, v[inside])
    ratios = {state: hand_ratio(sums[state], sweeps[state][inside]) for state in sweeps}
    figures = summary["files"][0]["models"][model_name]
    worst = max(ratio.max() for ratio in ratios.values())
    assert figures["readback_r"][name] == pytest.approx(worst, rel=1e-9)
    state, where = figures["readback_worst"][name]
    assert ratios[state].max() == pytest.approx(worst, rel=1e-9)
    assert where == pytest.approx(v[inside][np.argmax(ratios[state])], abs=1e-9)

    # a few points between rows, through the project's own error ratio
    rows = np.union1d(model.gnd_clamp.voltage, vcc - model.power_clamp.voltage)
    points = np.unique([between_rows(rows, v, target) for target in (-1.0, 0.9, vcc + 0.5)])
    picked = np.isin(v, points)
    sums = hand_sums(model, column, vcc, points)
    for state in sweeps:
        ratio, _ = iv.error_ratio(sums[state], sweeps[state][picked])
        assert ratio == pytest.approx(hand_ratio(sums[state], sweeps[state][picked]).max(), rel=1e-12)
        assert ratio <= figures["readback_r"][name]
    assert max(hand_ratio(sums[state], sweeps[state][picked]).max() for state in sweeps) > 1e-3


# ----------------------------------------------------------------------
# Full subtraction and the Vcc axis
# ----------------------------------------------------------------------

DRIVERS = ["gpiov2_strong", "gpiov2_slow", "gpiov2_pullup"]


def pulldown_check(build, model_name, target):
    configuration = SETTINGS[model_name].configuration
    model = read_models(build, "gpiov2.ibs")[model_name]
    arrays = arrays_of("tt_025C_3v30")
    v = arrays["v"]
    point = between_rows(model.pulldown.voltage, v, target)
    low = float(current(arrays, configuration, "enabled_low")[v == point][0])
    three = float(current(arrays, configuration, "three_stated")[v == point][0])
    written = column_value(model.pulldown, "typ", point)
    assert point not in model.pulldown.voltage
    assert written < 0

    # The ground clamp is on, so a clamp counted twice or left in would
    # move the pull-down by far more than 1 %.
    for wrong in (low, low - 2 * three):
        assert abs(wrong - (low - three)) > 0.1 * abs(low - three)
    assert written == pytest.approx(low - three, rel=0.01)


@pytest.mark.parametrize("model_name", DRIVERS)
def test_pulldown_is_enabled_low_less_three_stated(built, model_name):
    pulldown_check(built[0], model_name, -0.9)


@pytest.mark.parametrize("model_name", DRIVERS)
def test_pulldown_under_a_conducting_clamp(built, model_name):
    pulldown_check(built[0], model_name, -2.0)


@pytest.mark.parametrize("model_name", DRIVERS)
def test_pullup_is_referenced_to_vcc(built, model_name):
    configuration = SETTINGS[model_name].configuration
    model = read_models(built[0], "gpiov2.ibs")[model_name]
    arrays = arrays_of("tt_025C_3v30")
    v, vcc = arrays["v"], 3.3
    at = lambda state, where: float(np.interp(where, v, current(arrays, configuration, state)))

    # Pad 1.5 V above Vcc, where the pull-up takes current into VDDIO.
    pad_v = between_rows(np.sort(vcc - model.pullup.voltage), v, vcc + 1.5)
    wanted = at("enabled_high", pad_v) - at("three_stated", pad_v)
    written = column_value(model.pullup, "typ", vcc - pad_v)
    assert wanted > 0 and written > 0
    assert written == pytest.approx(wanted, rel=0.01)

    # read against the pad voltage instead, the table would be negative
    assert at("enabled_high", vcc - pad_v) - at("three_stated", vcc - pad_v) < 0


# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

@pytest.fixture
def copied(built, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(built[0] / "runs", build / "runs")
    return build


def edit_report(build, name, change):
    path = build / "runs" / name / "report.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_missing_sweeps_name_the_corner_folder(copied):
    folder = copied / "runs" / "ss_025C_3v00"
    (folder / "sweeps.npz").unlink()
    with pytest.raises(FileNotFoundError, match=re.escape(str(folder))):
        models.build(copied, release=True)


@pytest.mark.parametrize("key", ["c_comp_f", "trip"])
def test_report_without_ccomp_or_trip_fails(copied, key):
    edit_report(copied, "tt_025C_3v30", lambda data: data.pop(key))
    with pytest.raises(KeyError, match=key):
        models.build(copied)


def test_trip_without_vinl_fails(copied):
    edit_report(copied, "ff_n40C_3v60", lambda data: data["trip"].pop("vinl_v"))
    with pytest.raises(KeyError, match="vinl_v"):
        models.build(copied)


def test_garbled_report_fails(copied):
    (copied / "runs" / "ff_125C_3v60" / "report.json").write_text('{"c_comp_f": 4.1e-12,\n')
    with pytest.raises(json.JSONDecodeError):
        models.build(copied, release=True)


def test_report_without_a_configuration_ramps_fails(copied):
    edit_report(copied, "ss_125C_3v00", lambda data: [data["ramps"].pop(key) for key in list(data["ramps"])
                                                      if key.startswith("slow.")])
    with pytest.raises(iv.IVError, match="slow"):
        models.build(copied)


@pytest.mark.parametrize("damage, message", [("state", "pullup sweep of enabled_high"), ("nan", "non-finite"),
                                             ("lattice", "points")])
def test_garbled_sweeps_fail(copied, damage, message):
    path = copied / "runs" / "tt_025C_3v30" / "sweeps.npz"
    arrays = dict(np.load(path))
    if damage == "state":
        del arrays["pullup.enabled_high.i_pad"]
    elif damage == "nan":
        arrays["slow.enabled_low.i_pad"][300] = np.nan
    else:
        arrays["v"] = arrays["v"][:-1]
    np.savez_compressed(path, **arrays)
    with pytest.raises((KeyError, iv.IVError), match=message):
        models.build(copied)


def test_truncated_sweeps_fail_naming_the_corner_folder(copied):
    path = copied / "runs" / "ss_125C_3v00" / "sweeps.npz"
    path.write_bytes(path.read_bytes()[:4096])
    with pytest.raises((KeyError, ValueError, OSError, iv.IVError), match=re.escape(str(path.parent))):
        models.build(copied)


def patched_config(tmp_path, old, new):
    text = models.IBIS_CONFIG.read_text()
    assert len(re.findall(old, text)) >= 1
    path = tmp_path / "ibis.toml"
    path.write_text(re.sub(old, new, text, count=1))
    return path


def test_ci_build_without_its_file_fails(copied, tmp_path, monkeypatch):
    path = patched_config(tmp_path, r'typical = "tt_025C_3v30"', f'typical = "{UNKNOWN}"')
    monkeypatch.setattr(models, "IBIS_CONFIG", path)
    assert models.ibis_config()["file"][0]["typical"] == UNKNOWN
    with pytest.raises(KeyError):
        models.build(copied)


@pytest.mark.parametrize("typical, release", [("tt_025C_3v30", False), ("tt_125C_3v30", True),
                                              ("tt_125C_3v30", False)])
def test_config_corner_missing_from_limits_fails(copied, tmp_path, monkeypatch, typical, release):
    monkeypatch.setattr(models, "IBIS_CONFIG", patched_config(tmp_path, f'typical = "{typical}"',
                                                              f'typical = "{UNKNOWN}"'))
    with pytest.raises(KeyError, match=UNKNOWN):
        models.build(copied, release=release)


def test_ranking_by_an_unknown_configuration_fails(copied, tmp_path, monkeypatch):
    monkeypatch.setattr(models, "IBIS_CONFIG", patched_config(tmp_path, r'ranked_by\s*=\s*"strong"',
                                                              'ranked_by = "weak"'))
    with pytest.raises(KeyError, match="ranked_by"):
        models.build(copied)


# ----------------------------------------------------------------------
# Corner figures of the summary
# ----------------------------------------------------------------------

def test_summary_corner_figures(built):
    _, summary, _ = built
    signs = set()
    for name, (index, corner) in CORNERS.items():
        figures = summary["corners"][name]
        session = synthetic.report(index, corner)
        assert list(figures["configurations"]) == list(CONFIGURATIONS)
        for position, configuration in enumerate(CONFIGURATIONS):
            own = figures["configurations"][configuration]
            for prefix in ("three_stated", "enabled"):
                values = [value for order, state in enumerate(iv.STATES) if state.startswith(prefix)
                          for value in synthetic.displacement(index, position, order, corner).values()]
                largest = max(values, key=abs)
                signs.add(np.sign(largest))
                assert own[f"{prefix}_displacement_a"] == abs(largest)
            arrays = arrays_of(name)
            v = arrays["v"]
            split = synthetic.split_nanoamps(index, position) * 1e-9 * np.max(np.abs(np.tanh(v)))
            assert own["split_difference_a"] == pytest.approx(split, rel=1e-6, abs=0)

            pullup = current(arrays, configuration, "enabled_high") - current(arrays, configuration, "three_stated")
            chord = np.interp(corner.vddio / 2 + np.array([-0.02, 0.02]), v, pullup)
            assert own["pullup_ohm_at_0v"] == pytest.approx(corner.vddio / abs(pullup[v == 0.0][0]), rel=1e-9)
            assert own["pullup_ohm_at_half"] == pytest.approx(0.04 / abs(chord[1] - chord[0]), rel=1e-9)
            assert own["cpu_s"] == pytest.approx(sum(synthetic.ramp_seconds(index, position, order)
                                                     for order in range(len(iv.STATES))))

        ohm = synthetic.pullup_ohm(corner)
        pullup = figures["configurations"]["pullup"]
        assert (pullup["pullup_ohm_at_0v"], pullup["pullup_ohm_at_half"]) == pytest.approx((ohm, ohm), rel=1e-6)
        assert figures["c_comp_f"] == session["c_comp_f"]
        assert figures["trip"] == session["trip"]
        assert figures["cpu_s"] == session["cpu_s"]
        assert figures["ramps"]["pullup.enabled_high"] == {
            key: session["ramps"]["pullup.enabled_high"][key] for key in ("points", "cpu_s")}
    assert signs == {-1.0, 1.0}


# ----------------------------------------------------------------------
# Markdown report
# ----------------------------------------------------------------------

def tables(text, heading):
    """Body rows of each table under a heading."""
    section = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]
    found = []
    for block in section.split("\n\n"):
        rows = [line for line in block.splitlines() if line.startswith("|")]
        if rows:
            found.append([[cell.strip() for cell in row.strip("|").split("|")] for row in rows[2:]])
    return found


@pytest.mark.parametrize("which, title", [("built", "release build, nine corners"), ("ci", "CI sample")])
def test_report_has_a_row_per_file_and_model(which, title, request, tmp_path):
    _, summary, _ = request.getfixturevalue(which)
    text = report.write(summary, tmp_path / "reports" / "iv.md").read_text()
    assert text.startswith(f"# I-V build, {title}\n")

    # files
    rows, ranking = tables(text, "Files")
    pairs = [(entry, model) for entry in summary["files"] for model in SETTINGS]
    assert [row[:2] for row in rows] == [[entry["file"], model] for entry, model in pairs]
    for row, (entry, model) in zip(rows, pairs):
        figures = entry["models"][model]
        assert row[2:5] == [entry["columns"][key] for key in COLUMNS]
        assert row[5] == f"{figures['rows']['v_axis']} / {figures['rows']['vcc_axis']}"
        assert float(row[7]) == pytest.approx(max(figures["readback_r"].values()), abs=5e-4)
    assert ranking == [[entry["file"], RANKED_BY, "none"] for entry in summary["files"]]

    # corners
    sweeps, corners = tables(text, "Corners")
    names = sorted(summary["corners"])
    assert [row[:2] for row in sweeps] == [[name, configuration] for name in names for configuration in CONFIGURATIONS]
    for row in sweeps:
        own = summary["corners"][row[0]]["configurations"][row[1]]
        keys = ("split_difference_a", "three_stated_displacement_a", "enabled_displacement_a")
        assert row[2:] == [f"{own[key] * 1e6:.2f}" for key in keys] + [f"{own['cpu_s'] / 60:.2f}"]

    assert [row[0] for row in corners] == names
    for row in corners:
        index, corner = CORNERS[row[0]]
        session = synthetic.report(index, corner)
        assert float(row[1]) == pytest.approx(session["c_comp_f"] * 1e12, abs=5e-5)
        assert float(row[2]) == float(row[3]) == pytest.approx(synthetic.pullup_ohm(corner) / 1e3, abs=5e-4)
        assert (float(row[4]), float(row[5])) == pytest.approx((session["trip"]["vinh_v"], session["trip"]["vinl_v"]),
                                                               abs=5e-5)
        assert row[6] == f"{session['cpu_s'] / 60:.2f}"
        assert row[7] == f"sky130.lib.spice {corner.process}, {corner.temperature:g} C"


def test_report_names_configurations_ranked_otherwise(differs, tmp_path):
    text = report.write(differs[1], tmp_path / "iv.md").read_text()
    assert tables(text, "Files")[1] == [["gpiov2.ibs", RANKED_BY, "pullup"]]


@pytest.mark.parametrize("ratios, worst", [((0.2, 0.4, 0.1), "ss_125C_3v00"), ((0.4, 0.1, 0.2), "tt_025C_3v30")])
def test_report_names_the_worst_readback_in_both_orders(ci, tmp_path, ratios, worst):
    _, summary, _ = ci
    entry = json.loads(json.dumps(summary["files"][0]))
    names = list(entry["columns"].values())
    figures = entry["models"]["gpiov2_pullup"]
    figures["readback_r"] = dict(zip(names, ratios))
    figures["readback_worst"] = {name: ("enabled_low", 0.5 + index) for index, name in enumerate(names)}
    text = report.write({**summary, "files": [entry]}, tmp_path / "iv.md").read_text()
    row = next(row for row in tables(text, "Files")[0] if row[1] == "gpiov2_pullup")
    assert row[7] == "0.400"
    assert row[8] == f"{worst} enabled_low {0.5 + names.index(worst):.3f} V"


@pytest.mark.parametrize("section", ["release", "files", "corners"])
def test_report_fails_without_a_section(ci, tmp_path, section):
    _, summary, _ = ci
    path = tmp_path / "iv.md"
    with pytest.raises(KeyError, match=section):
        report.write({key: value for key, value in summary.items() if key != section}, path)
    assert not path.exists()


# ----------------------------------------------------------------------
# V-t tables
# ----------------------------------------------------------------------

def dense_waveform(name, run, drives):
    index, corner = CORNERS[name]
    found = synthetic.waveforms(index, corner, synthetic.sweeps(index, corner, drives))
    return found[f"{run.name}.time"], found[f"{run.name}.v"]


@pytest.mark.parametrize("which", ["built", "swapped"])
def test_waveform_columns_follow_the_file_order(which, request):
    build, _, drives = request.getfixturevalue(which)
    config = pad.pad_config()
    for entry in FILES:
        for model in read_models(build, entry["name"]).values():
            if model.model_type == "Input":
                assert model.ramp is None and not model.rising and not model.falling
                continue
            configuration = SETTINGS[model.name].configuration
            for edge in vt.EDGES:
                written = getattr(model, edge)
                assert [waveform.v_fixture.typ for waveform in written] == [0.0, model.voltage_range.typ]
                for waveform, fixture in zip(written, vt.FIXTURES):
                    run = vt.Run(configuration, edge, fixture)
                    for column in COLUMNS:
                        time, volts = dense_waveform(getattr(model.corners, column), run, drives)
                        level = 0.0 if fixture == "gnd" else getattr(model.voltage_range, column)
                        assert getattr(waveform.v_fixture, column) == level
                        assert np.max(np.abs(np.interp(time, waveform.time, getattr(waveform, column)) - volts)) \
                            <= vt.table_tolerance(volts) * (1 + 1e-6) + 1e-6


@pytest.mark.parametrize("which", ["built", "swapped"])
def test_ramp_of_each_column_from_its_own_corner(which, request):
    build, _, drives = request.getfixturevalue(which)
    model = read_models(build, "gpiov2.ibs")["gpiov2_strong"]
    for column in COLUMNS:
        name = getattr(model.corners, column)
        rising = vt.ramp_rate(*dense_waveform(name, vt.Run("strong", "rising", "gnd"), drives))
        falling = vt.ramp_rate(*dense_waveform(name, vt.Run("strong", "falling", "vcc"), drives))
        written = [getattr(triple, column) for triple in (model.ramp.rising_dv, model.ramp.rising_dt,
                                                           model.ramp.falling_dv, model.ramp.falling_dt)]
        assert written == pytest.approx([*rising, *falling], rel=DIGITS)
    assert model.ramp.r_load == 50.0


def test_every_table_shares_its_window_across_columns(built):
    build, _, _ = built
    config = pad.pad_config()
    for entry in FILES:
        for model in read_models(build, entry["name"]).values():
            for edge in vt.EDGES:
                for waveform in getattr(model, edge):
                    configuration = SETTINGS[model.name].configuration
                    assert waveform.time[0] == 0.0
                    assert waveform.time[-1] == pytest.approx(vt.window(config, configuration, edge), rel=DIGITS)
                    assert len(waveform.time) <= ibis.MAX_VT_ROWS
