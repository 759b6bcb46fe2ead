# ----------------------------------------------------------------------
# test_bench.py    Sign-off bench decks, judgement and table read-back
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

from erpadcurves import bench, ibis, models, pad, signoffbench, sweep
from erpadcurves.bench import BenchError
from erpadcurves.ibis import IbisFile, IVTable, Model, Triple
from erpadcurves.iv import CornerIV, IVError

# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

PAD_AXIS = [-3.6, -1.0, 0.4, 2.5, 4.9, 7.2]      # [Pulldown], [GND Clamp]
VCC_AXIS = [-3.6, -0.7, 1.1, 3.0, 5.2, 7.2]      # [Pullup], [POWER Clamp], Vcc - V

#                      typ                                        min                                        max
PULLDOWN = ([-41e-3, -12e-3, 3.5e-3, 27e-3, 52e-3, 66e-3], [-33e-3, -9.5e-3, 2.5e-3, 20e-3, 40e-3, 51e-3],
            [-50e-3, -15e-3, 4.5e-3, 34e-3, 63e-3, 80e-3])
PULLUP = ([-38e-3, -8e-3, 9e-3, 31e-3, 47e-3, 58e-3], [-29e-3, -6e-3, 7e-3, 24e-3, 36e-3, 44e-3],
          [-46e-3, -11e-3, 11e-3, 39e-3, 57e-3, 71e-3])
GND_CLAMP = ([-210e-3, -1.5e-3, 1.2e-6, 2.2e-6, 3.1e-6, 4.4e-6], [-170e-3, -1.1e-3, 0.9e-6, 1.8e-6, 2.7e-6, 3.6e-6],
             [-260e-3, -2.1e-3, 1.4e-6, 2.9e-6, 3.8e-6, 5.1e-6])
POWER_CLAMP = ([-190e-3, -2.5e-3, 1.6e-6, 2.6e-6, 3.7e-6, 5.3e-6], [-150e-3, -1.9e-3, 1.3e-6, 2.4e-6, 3.3e-6, 4.7e-6],
               [-240e-3, -3.3e-3, 1.9e-6, 3.2e-6, 4.3e-6, 6.2e-6])

# Models of every test file, each with its own table scale
#                       Model_type   scale
MODELS = {
    "gpiov2_strong":    ("3-state",  1.0),
    "gpiov2_pullup":    ("I/O",      0.7),
    "gpiov2_in_pullup": ("Input",    0.4),
}
VINL = Triple(1.25, 1.2, 1.3)
VINH = Triple(1.9, 1.85, 1.95)

CORNERS = Triple("tt_025C_3v30", "ss_125C_3v00", "ff_n40C_3v60")
VCC     = Triple(3.3, 3.0, 3.6)

TT_025C = pad.Corner("tt_025C_3v30", "tt", 1.80, 3.3, 25.0)
SS_125C = pad.Corner("ss_125C_3v00", "ss", 1.60, 3.0, 125.0)
SS_025C = pad.Corner("ss_025C_3v00", "ss", 1.60, 3.0, 25.0)
FF_N40C = pad.Corner("ff_n40C_3v60", "ff", 1.95, 3.6, -40.0)

# The four files of config/ibis.toml. gpiov2_n40c.ibs puts ff in its min column.
#                     corners                                                   Vcc                     scale
FOUR_FILES = {
    "gpiov2.ibs":      (Triple("tt_025C_3v30", "ss_125C_3v00", "ff_n40C_3v60"), Triple(3.3, 3.0, 3.6), 1.0),
    "gpiov2_n40c.ibs": (Triple("tt_n40C_3v30", "ff_n40C_3v60", "ss_n40C_3v00"), Triple(3.3, 3.6, 3.0), 1.5),
    "gpiov2_025c.ibs": (Triple("tt_025C_3v30", "ss_025C_3v00", "ff_025C_3v60"), Triple(3.3, 3.0, 3.6), 2.0),
    "gpiov2_125c.ibs": (Triple("tt_125C_3v30", "ss_125C_3v00", "ff_125C_3v60"), Triple(3.3, 3.0, 3.6), 2.5),
}


def tables(scale=1.0):
    def table(axis, columns):
        return IVTable(axis, *(np.array(column) * scale for column in columns))
    return {"pulldown": table(PAD_AXIS, PULLDOWN), "pullup": table(VCC_AXIS, PULLUP),
            "gnd_clamp": table(PAD_AXIS, GND_CLAMP), "power_clamp": table(VCC_AXIS, POWER_CLAMP)}


def file_model(name, corners, vcc, scale):
    model_type, own_scale = MODELS[name]
    driver = model_type != "Input"
    receiver = model_type in ibis.RECEIVER_TYPES
    found = tables(scale * own_scale)
    return Model(name=name, model_type=model_type, c_comp=Triple(1.1e-12, 1.0e-12, 1.2e-12),
                 voltage_range=vcc, temperature_range=Triple(25.0, 125.0, -40.0),
                 pulldown=found["pulldown"] if driver else None, pullup=found["pullup"] if driver else None,
                 gnd_clamp=found["gnd_clamp"], power_clamp=found["power_clamp"], corners=corners,
                 enable="Active-Low" if driver else "", vinl=VINL if receiver else None,
                 vinh=VINH if receiver else None)


def write_file(folder, name, corners=CORNERS, vcc=VCC, scale=1.0, corner_names=True):
    written = [file_model(model_name, corners if corner_names else None, vcc, scale) for model_name in MODELS]
    path = Path(folder) / name
    ibis.write(IbisFile(file_name=name, file_rev="0.1", source="erpadcurves test", notes=["Test tables."],
                        component="sky130_fd_io__top_gpiov2", manufacturer="test input", selector="gpiov2",
                        models=written), path)
    return path


def read_model(path, name="gpiov2_strong"):
    return next(model for model in ibis.read(path).models if model.name == name)


def line(x0, x1, y0, y1, x):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def test_table_values_all_differ():
    values = [value for group in (PULLDOWN, PULLUP, GND_CLAMP, POWER_CLAMP) for column in group for value in column]

    assert len(set(values)) == len(values) == 72


def test_four_files_follow_the_ibis_config():
    entries = models.ibis_config()["file"]

    assert [entry["name"] for entry in entries] == [*FOUR_FILES, "gpiov2_tt_025c.ibs"]
    assert models.single_corner(entries[-1]) and entries[-1]["typical"] == "tt_025C_3v30"
    for entry in entries[:-1]:
        corners = FOUR_FILES[entry["name"]][0]
        assert {corners.typ, corners.min, corners.max} == {entry["typical"], *entry["others"]}
        assert corners.typ == entry["typical"]


# ----------------------------------------------------------------------
# Summed tables
# ----------------------------------------------------------------------

def expected_sums():
    """Min column, Vcc 3.0 V, at 5.6 V (last pad interval) and -2.9 V (last Vcc interval)."""
    minimum = 1
    gnd = [line(4.9, 7.2, GND_CLAMP[minimum][4], GND_CLAMP[minimum][5], 5.6),
           line(-3.6, -1.0, GND_CLAMP[minimum][0], GND_CLAMP[minimum][1], -2.9)]
    power = [line(-3.6, -0.7, POWER_CLAMP[minimum][0], POWER_CLAMP[minimum][1], -2.6),
             line(5.2, 7.2, POWER_CLAMP[minimum][4], POWER_CLAMP[minimum][5], 5.9)]
    down = [line(4.9, 7.2, PULLDOWN[minimum][4], PULLDOWN[minimum][5], 5.6),
            line(-3.6, -1.0, PULLDOWN[minimum][0], PULLDOWN[minimum][1], -2.9)]
    up = [line(-3.6, -0.7, PULLUP[minimum][0], PULLUP[minimum][1], -2.6),
          line(5.2, 7.2, PULLUP[minimum][4], PULLUP[minimum][5], 5.9)]
    three = np.array(gnd) + np.array(power)
    return {"three_stated": three, "enabled_low": three + down, "enabled_high": three + up}


@pytest.mark.parametrize("name", ["gpiov2_strong", "gpiov2_pullup"])
@pytest.mark.parametrize("state", ["enabled_low", "enabled_high", "three_stated"])
def test_summed_tables_between_rows(tmp_path, name, state):
    model = read_model(write_file(tmp_path, "gpiov2.ibs"), name)
    found = models.summed_tables(model, "min", 3.0, np.array([5.6, -2.9]), state)

    np.testing.assert_allclose(found, MODELS[name][1] * expected_sums()[state], rtol=1e-12)


def test_summed_tables_of_an_input_model(tmp_path):
    model = read_model(write_file(tmp_path, "gpiov2.ibs"), "gpiov2_in_pullup")
    found = models.summed_tables(model, "min", 3.0, np.array([5.6, -2.9]), "enabled_high")

    # Clamps alone, because the pull-up current is held in [POWER Clamp]
    assert model.pulldown is None and model.pullup is None
    np.testing.assert_allclose(found, 0.4 * expected_sums()["three_stated"], rtol=1e-12)
    for state in ("enabled_low", "three_stated"):
        with pytest.raises(IVError, match=f"gpiov2_in_pullup has no composite for state {state}"):
            models.summed_tables(model, "min", 3.0, np.array([5.6, -2.9]), state)


@pytest.mark.parametrize("missing, state", [("pullup", "enabled_high"), ("pulldown", "enabled_low")])
def test_summed_tables_of_a_driver_without_its_table(tmp_path, missing, state):
    model = read_model(write_file(tmp_path, "gpiov2.ibs"))
    setattr(model, missing, None)

    with pytest.raises(IVError, match=f"lacks the driver table of state {state}"):
        models.summed_tables(model, "typ", 3.3, np.array([1.0]), state)


def test_summed_tables_unknown_state(tmp_path):
    model = read_model(write_file(tmp_path, "gpiov2.ibs"))

    with pytest.raises(IVError, match="three_stated_inp_dis"):
        models.summed_tables(model, "typ", 3.3, np.array([1.0]), "three_stated_inp_dis")


@pytest.mark.parametrize("volts, inside", [(7.2, True), (7.201, False), (-3.6, True), (-3.601, False)])
def test_summed_tables_past_table_end(tmp_path, volts, inside):
    model = read_model(write_file(tmp_path, "gpiov2.ibs"))

    # At Vcc 3.6 V the Vcc-referenced tables end at the same pad voltages as the others
    if inside:
        assert np.isfinite(models.summed_tables(model, "max", 3.6, np.array([1.0, volts]), "enabled_low")).all()
    else:
        with pytest.raises(IVError, match="outside"):
            models.summed_tables(model, "max", 3.6, np.array([1.0, volts]), "enabled_low")


# ----------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------

def test_column_of(tmp_path):
    model = read_model(write_file(tmp_path, "gpiov2.ibs"))

    assert [models.column_of(model, name) for name in ("tt_025C_3v30", "ss_125C_3v00", "ff_n40C_3v60")] == \
        ["typ", "min", "max"]
    with pytest.raises(IVError, match="tt_n40C_3v30"):
        models.column_of(model, "tt_n40C_3v30")


def test_column_of_unnamed_corners(tmp_path):
    model = read_model(write_file(tmp_path, "gpiov2.ibs", corner_names=False))

    with pytest.raises(IVError, match="names no corners"):
        models.column_of(model, "tt_025C_3v30")


CASES = Path(__file__).parent / "cases" / "models"


@pytest.fixture
def four_files(tmp_path, monkeypatch):
    monkeypatch.setattr(models, "IBIS_CONFIG", CASES / "four_files.toml")
    for name, (corners, vcc, scale) in FOUR_FILES.items():
        write_file(tmp_path, name, corners, vcc, scale)
    return tmp_path


def found_columns(found):
    return [(path.name, name) for path, _, name in found]


@pytest.mark.parametrize("corner, release, expected", [
    (TT_025C, False, [("gpiov2.ibs", "typ")]),
    (TT_025C, True,  [("gpiov2.ibs", "typ"), ("gpiov2_025c.ibs", "typ")]),
    (FF_N40C, False, [("gpiov2.ibs", "max")]),
    (FF_N40C, True,  [("gpiov2.ibs", "max"), ("gpiov2_n40c.ibs", "min")]),
    (SS_125C, True,  [("gpiov2.ibs", "min"), ("gpiov2_125c.ibs", "min")]),
    (SS_025C, True,  [("gpiov2_025c.ibs", "min")]),
])
def test_written_columns_in_every_file(four_files, corner, release, expected):
    found = signoffbench.written_columns(corner, "gpiov2_strong", four_files, release)

    assert found_columns(found) == expected
    assert all(path.parent == four_files for path, _, _ in found)
    assert all(model.name == "gpiov2_strong" for _, model, _ in found)


@pytest.mark.parametrize("name", ["gpiov2_pullup", "gpiov2_in_pullup"])
def test_written_columns_of_receiver_models(four_files, name):
    found = signoffbench.written_columns(FF_N40C, name, four_files, True)

    assert found_columns(found) == [("gpiov2.ibs", "max"), ("gpiov2_n40c.ibs", "min")]
    assert [model.model_type for _, model, _ in found] == [MODELS[name][0]] * 2


def test_written_columns_ci_reads_gpiov2_alone(four_files):
    for name in ("gpiov2_n40c.ibs", "gpiov2_025c.ibs", "gpiov2_125c.ibs"):
        (four_files / name).unlink()

    assert found_columns(signoffbench.written_columns(TT_025C, "gpiov2_strong", four_files, False)) == [("gpiov2.ibs", "typ")]
    with pytest.raises(BenchError, match="gpiov2_025c.ibs is missing"):
        signoffbench.written_columns(TT_025C, "gpiov2_strong", four_files, True)


def test_written_columns_release_corner_in_ci(four_files):
    with pytest.raises(BenchError, match="no written file holds corner ss_025C_3v00"):
        signoffbench.written_columns(SS_025C, "gpiov2_strong", four_files, False)


def test_written_columns_missing_file(four_files):
    (four_files / "gpiov2_n40c.ibs").unlink()

    with pytest.raises(BenchError, match="gpiov2_n40c.ibs is missing"):
        signoffbench.written_columns(FF_N40C, "gpiov2_strong", four_files, True)


def test_written_columns_vcc_differs(four_files):
    write_file(four_files, "gpiov2_n40c.ibs", Triple("tt_n40C_3v30", "ff_n40C_3v60", "ss_n40C_3v00"),
               Triple(3.3, 3.601, 3.0))

    with pytest.raises(BenchError, match="the min column has Vcc 3.601"):
        signoffbench.written_columns(FF_N40C, "gpiov2_strong", four_files, True)


def test_written_columns_corner_not_named(four_files):
    write_file(four_files, "gpiov2_n40c.ibs", Triple("tt_n40C_3v30", "ff_025C_3v60", "ss_n40C_3v00"),
               Triple(3.3, 3.6, 3.0))

    with pytest.raises(IVError, match="no column of corner ff_n40C_3v60"):
        signoffbench.written_columns(FF_N40C, "gpiov2_strong", four_files, True)


def test_written_columns_nothing_found(four_files):
    with pytest.raises(BenchError, match="no written file"):
        signoffbench.written_columns(pad.Corner("tt_100C_3v30", "tt", 1.8, 3.3, 100.0), "gpiov2_strong", four_files, True)
    with pytest.raises(BenchError, match="no built file of corner ff_n40C_3v60 holds model gpiov2_slow"):
        signoffbench.written_columns(FF_N40C, "gpiov2_slow", four_files, False)


# ----------------------------------------------------------------------
# Judged states
# ----------------------------------------------------------------------

@pytest.mark.parametrize("configuration, expected", [
    ("strong", {"gpiov2_strong": ["enabled_low", "enabled_high"]}),
    ("slow",   {"gpiov2_slow": ["enabled_low", "enabled_high"]}),
    ("pullup", {"gpiov2_pullup": ["enabled_low", "enabled_high"], "gpiov2_in_pullup": ["enabled_high"]}),
])
def test_judged_states(configuration, expected):
    found = bench.judged_states(pad.pad_config(), configuration)

    assert {setting.name: states for setting, states in found.items()} == expected
    assert all(setting.configuration == configuration for setting in found)


def test_judged_states_unknown_configuration():
    config = pad.pad_config()

    with pytest.raises(BenchError, match="made from the fast configuration"):
        bench.judged_states(config, "fast")

    # A configuration that is swept but makes no model
    config["models"] = [setting for setting in config["models"] if setting.configuration != "pullup"]
    assert "pullup" in config["configuration"]
    with pytest.raises(BenchError, match="made from the pullup configuration"):
        bench.judged_states(config, "pullup")


# ----------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------

def ratio(total, current):
    return abs(total - current) / max(0.02 * abs(current), 100e-6)


def sum_at_1v3(vcc, column, scale, driver=None):
    """Clamps at 1.3 V, with the pull-down or pull-up table when driver is "low" or "high"."""
    total = (line(0.4, 2.5, GND_CLAMP[column][2], GND_CLAMP[column][3], 1.3)
             + line(1.1, 3.0, POWER_CLAMP[column][2], POWER_CLAMP[column][3], vcc - 1.3))
    if driver == "low":
        total += line(0.4, 2.5, PULLDOWN[column][2], PULLDOWN[column][3], 1.3)
    elif driver == "high":
        total += line(1.1, 3.0, PULLUP[column][2], PULLUP[column][3], vcc - 1.3)
    return scale * total


@pytest.mark.parametrize("offset, worst", [(0.4e-3, "gpiov2.ibs gpiov2_strong max"),
                                           (-0.4e-3, "gpiov2_n40c.ibs gpiov2_strong min")])
def test_judge_worst_in_both_orders(four_files, offset, worst):
    columns = signoffbench.written_columns(FF_N40C, "gpiov2_strong", four_files, True)
    one, two = sum_at_1v3(3.6, 2, 1.0, "low"), sum_at_1v3(3.6, 1, 1.5, "low")
    current = one + offset if offset < 0 else two + offset

    # The point past 2 Vcc lies beyond every table and must not be judged
    points = {"enabled_low": (np.array([1.3, 7.25]), np.array([current, 1.0]))}
    expected = max(ratio(one, current), ratio(two, current))

    assert ratio(one, current) != pytest.approx(ratio(two, current), rel=0.1)
    for order in (columns, columns[::-1]):
        found = bench.judge(order, FF_N40C, points)
        assert found[0] == pytest.approx(expected, rel=1e-9)
        assert found[1] == f"{worst} enabled_low 1.300 V"


def test_judge_worst_state(four_files):
    columns = signoffbench.written_columns(FF_N40C, "gpiov2_strong", four_files, False)
    volts = np.array([-3.0, 0.5, 1.3, 6.0])
    sums = {state: models.summed_tables(columns[0][1], "max", 3.6, volts, state)
            for state in ("enabled_low", "enabled_high")}
    low, high = sums["enabled_low"].copy(), sums["enabled_high"].copy()
    low[1] += 1e-4
    high[3] -= 12e-3
    points = {"enabled_low": (volts, low), "enabled_high": (volts, high)}

    for order in (points, dict(reversed(points.items()))):
        found = bench.judge(columns, FF_N40C, order)
        assert found[0] == pytest.approx(ratio(sums["enabled_high"][3], high[3]), rel=1e-9)
        assert found[1] == "gpiov2.ibs gpiov2_strong max enabled_high 6.000 V"


@pytest.mark.parametrize("near, worst", [("gpiov2_pullup", "gpiov2_in_pullup"),
                                         ("gpiov2_in_pullup", "gpiov2_pullup")])
def test_judge_io_and_input_models(four_files, near, worst):
    columns = [found for name in ("gpiov2_pullup", "gpiov2_in_pullup")
               for found in signoffbench.written_columns(TT_025C, name, four_files, False)]
    sums = {"gpiov2_pullup": sum_at_1v3(3.3, 0, 0.7, "high"), "gpiov2_in_pullup": sum_at_1v3(3.3, 0, 0.4)}
    current = sums[near] + 0.4e-3
    points = {"enabled_high": (np.array([1.3]), np.array([current]))}

    assert found_columns(columns) == [("gpiov2.ibs", "typ")] * 2
    assert ratio(sums[worst], current) > 2 * ratio(sums[near], current)
    for order in (columns, columns[::-1]):
        found = bench.judge(order, TT_025C, points)
        assert found[0] == pytest.approx(ratio(sums[worst], current), rel=1e-9)
        assert found[1] == f"gpiov2.ibs {worst} typ enabled_high 1.300 V"


def test_judge_input_model_enabled_low(four_files):
    columns = signoffbench.written_columns(TT_025C, "gpiov2_in_pullup", four_files, False)

    with pytest.raises(IVError, match="no composite for state enabled_low"):
        bench.judge(columns, TT_025C, {"enabled_low": (np.array([1.3]), np.array([0.0]))})


@pytest.mark.parametrize("volts, inside", [([-3.601, 7.201], False), ([-3.6, 7.201], True),
                                           ([-3.601, 7.2], True)])
def test_judge_without_points_inside(four_files, volts, inside):
    columns = signoffbench.written_columns(FF_N40C, "gpiov2_strong", four_files, True)
    points = {"enabled_low": (np.array(volts), np.array([0.0, 1.0]))}

    if inside:
        assert bench.judge(columns, FF_N40C, points)[0] > 0
    else:
        with pytest.raises(BenchError, match="no enabled_low point lies within -Vcc to 2Vcc"):
            bench.judge(columns, FF_N40C, points)


def test_judge_non_finite_current(four_files):
    columns = signoffbench.written_columns(FF_N40C, "gpiov2_strong", four_files, False)

    with pytest.raises(IVError, match="non-finite"):
        bench.judge(columns, FF_N40C, {"enabled_low": (np.array([1.3]), np.array([np.nan]))})


# ----------------------------------------------------------------------
# Read-back ratio
# ----------------------------------------------------------------------

def ss_column(low_error, high_error, vcc=3.0):
    v = np.round(np.arange(-34, 69) * 0.1, 10)
    inside = (v >= -3.0) & (v <= 6.0)
    model = file_model("gpiov2_strong", None, None, 1.0)

    # Points past -Vcc and 2 Vcc carry a current that must not be judged
    sums = {}
    for state in ("enabled_low", "enabled_high", "three_stated"):
        sums[state] = np.ones(v.size)
        sums[state][inside] = models.summed_tables(model, "min", 3.0, v[inside], state)
    low, high = sums["enabled_low"].copy(), sums["enabled_high"].copy()
    low[v == 6.0] += low_error
    high[v == -3.0] += high_error
    low[~inside] += 1.0
    zeros = np.zeros(v.size)
    column = CornerIV("ss_125C_3v00", vcc, 125.0, v, zeros, zeros, zeros, zeros, sums["three_stated"], low, high, 0.0)
    return column, sums


@pytest.mark.parametrize("low_error, high_error, state, volts", [(2e-3, 1e-3, "enabled_low", 6.0),
                                                                 (1e-3, 2e-3, "enabled_high", -3.0)])
def test_readback_ratio_at_planted_error(tmp_path, low_error, high_error, state, volts):
    path = write_file(tmp_path, "gpiov2.ibs")
    column, sums = ss_column(low_error, high_error)
    index = int(np.flatnonzero(column.v == volts)[0])
    total = sums[state][index]
    error = low_error if state == "enabled_low" else high_error

    found = models.readback_ratio(path, "gpiov2_strong", column, models.MODEL_STATES["driver"])
    assert found[0] == pytest.approx(ratio(total, total + error), rel=1e-9)
    assert found[1] == (state, volts)


def test_readback_ratio_wrong_vcc_or_model(tmp_path):
    path = write_file(tmp_path, "gpiov2.ibs")
    states = models.MODEL_STATES["driver"]

    with pytest.raises(IVError, match="Vcc"):
        models.readback_ratio(path, "gpiov2_strong", ss_column(0.0, 0.0, vcc=3.3)[0], states)
    with pytest.raises(IVError, match="no model gpiov2_slow"):
        models.readback_ratio(path, "gpiov2_slow", ss_column(0.0, 0.0)[0], states)


# ----------------------------------------------------------------------
# Printed operating points
# ----------------------------------------------------------------------

def test_read_print(tmp_path):
    path = tmp_path / "dc.enabled_low.1657.txt"
    path.write_text("v(pad) = 1.657000e+00\ni(vpad) = -2.31250e-02\n")

    assert bench.read_print(path) == (pytest.approx(1.657), pytest.approx(2.3125e-2))


@pytest.mark.parametrize("text", ["", "v(pad) = 1.657000e+00\n",
                                  "Error during 'print': no such vector v(pad)\n"])
def test_read_print_without_values(tmp_path, text):
    path = tmp_path / "dc.txt"
    path.write_text(text)

    with pytest.raises(BenchError, match="no operating point"):
        bench.read_print(path)


def test_read_print_garbled(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("v(pad) = 1.6.57\ni(vpad) = -2.31250e-02\n")

    with pytest.raises((BenchError, ValueError)):
        bench.read_print(path)
    with pytest.raises(FileNotFoundError):
        bench.read_print(tmp_path / "absent.txt")


def test_read_print_nan(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("v(pad) = nan\ni(vpad) = -2.31250e-02\n")

    with pytest.raises((BenchError, ValueError)):
        bench.read_print(path)


# ----------------------------------------------------------------------
# Bench deck inputs
# ----------------------------------------------------------------------

def test_netlist_ports_through_includes(tmp_path):
    (tmp_path / "dut").mkdir()
    (tmp_path / "dut" / "pad.spice").write_text(f".subckt {sweep.netlist.TOP} PAD VDDIO\n+ VSSIO\nr1 PAD VSSIO 1k\n"
                                                ".ends\n")
    (tmp_path / "header.spice").write_text("* corner header\n.include header.spice\n")
    (tmp_path / "deck.sp").write_text('* bench\n.include "header.spice"\n.include "dut/pad.spice"\n')

    assert signoffbench.netlist_ports(tmp_path / "deck.sp") == ["PAD", "VDDIO", "VSSIO"]
    assert signoffbench.netlist_ports(tmp_path / "header.spice") is None


@pytest.mark.parametrize("depth, found", [(signoffbench.INCLUDES, True), (signoffbench.INCLUDES + 1, False)])
def test_netlist_ports_at_the_include_limit(tmp_path, depth, found):
    # A chain of depth files, each including the next, the last holding the pad
    (tmp_path / f"level{depth}.spice").write_text(f".subckt {sweep.netlist.TOP} PAD VDDIO\n.ends\n")
    for level in range(depth):
        (tmp_path / f"level{level}.spice").write_text(f'.include "level{level + 1}.spice"\n')
    if found:
        assert signoffbench.netlist_ports(tmp_path / "level0.spice") == ["PAD", "VDDIO"]
    else:
        with pytest.raises(BenchError, match=f"deeper than {signoffbench.INCLUDES} files"):
            signoffbench.netlist_ports(tmp_path / "level0.spice")


def test_netlist_ports_of_endless_includes_fail(tmp_path):
    # The header includes itself by a longer path each time
    (tmp_path / "dut").mkdir()
    (tmp_path / "dut" / "header.spice").write_text("* corner header\n.include ../dut/header.spice\n")
    with pytest.raises(BenchError, match=f"deeper than {signoffbench.INCLUDES} files"):
        signoffbench.netlist_ports(tmp_path / "dut" / "header.spice")


@pytest.mark.parametrize("vddio", [3.0, 3.3, 3.6])
def test_dc_points_off_the_build_grid(vddio):
    corner = pad.Corner("x", "tt", 1.8, vddio, 25.0)
    points = np.array(bench.dc_points_mv(corner))
    vcc = round(vddio * 1000)
    wanted = np.array([-0.95 * vcc, -600, 0.5 * vcc, vcc + 600, 1.95 * vcc])

    assert len(points) == bench.DC_POINTS
    assert np.all(abs(points - wanted) <= bench.OFFSET_MV + 1)
    assert np.all(points % 2 == 1)
    assert np.all((points > -vcc) & (points < 2 * vcc))
    assert bench.dc_points_mv(pad.Corner("x", "tt", 1.8, 3.3, 25.0)) == [-3129, -593, 1657, 3907, 6443]


# ----------------------------------------------------------------------
# Bench decks
# ----------------------------------------------------------------------

PORTS = ["PAD", "VDDIO", "VSSIO", "VCCD", "OE_N", "OUT", "INP_DIS", "DM[2]", "DM[1]", "DM[0]", "SLOW"]
SS_125C_POINTS = [-2843, -593, 1507, 3607, 5857]


@pytest.fixture
def deck_settings(tmp_path, monkeypatch):
    # The deck only names the header and netlist, so it must build without the kit
    monkeypatch.delenv("PDK_ROOT", raising=False)
    netlist = tmp_path / "dut.spice"
    netlist.write_text(f"* fake pad\n.subckt {sweep.netlist.TOP} {' '.join(PORTS)}\nr1 PAD VSSIO 1k\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n")
    return {"netlist": str(netlist), "header": str(header), "dir": str(tmp_path / "bench")}


def deck_lines(path, start):
    return [line for line in path.read_text().splitlines() if line.startswith(start)]


def test_bench_deck_of_one_state(deck_settings):
    settings = {**deck_settings, "configuration": "pullup"}
    path, expect = bench.bench_deck(SS_125C, settings, pad.pad_config(), settings["dir"], "enabled_high")
    text = path.read_text()
    lines = deck_lines(path, "")

    assert path == Path(settings["dir"]) / "enabled_high" / "iv_bench.sp"
    assert (path.parent / ".spiceinit").is_file() and (path.parent / "cpu.sh").is_file()
    assert expect == ["enabled_high.raw", *(f"dc.enabled_high.{point}.txt" for point in SS_125C_POINTS)]
    assert text.splitlines()[0] == "* erpadcurves I-V bench, pullup configuration, corner ss_125C_3v00"
    assert "$" not in text
    assert f'.include "{settings["header"]}"' in text and f'.include "{settings["netlist"]}"' in text

    # Configuration pins, then state pins, at VCCD 1.6 V
    assert deck_lines(path, "alter v") == ["alter vdm2 dc=0", "alter vdm1 dc=1.6", "alter vdm0 dc=0",
                                           "alter vslow dc=0", "alter voe_n dc=0", "alter vout dc=1.6",
                                           "alter vinp_dis dc=0"]
    assert "+ pad vddio vssio vccd oe_n out inp_dis dm2" in text and "+ dm1 dm0 slow" in text

    # One downward ramp from 2 Vcc + 7 mV to -Vcc - 7 mV
    pwl = deck_lines(path, "alter @vpad[pwl] = [ 0.0")
    assert len(pwl) == 1
    volts = [float(value) for value in pwl[0].split("[")[2].strip(" ]").split()[1::2]]
    assert (volts[0], volts[-1]) == (6.007, -3.007)
    assert len(deck_lines(path, "tran ")) == 1
    assert deck_lines(path, "write ") == ["write enabled_high.raw " + " ".join(sweep.saved_vectors(pad.pad_config()))]

    # Then five operating points, each printed to its own file
    assert deck_lines(path, "print") == [f"print v(pad) i(vpad) > {name}" for name in expect[1:]]
    assert deck_lines(path, "alter @vpad[dc]") == [f"alter @vpad[dc] = {point / 1000:.4f}" for point in SS_125C_POINTS]
    assert len(deck_lines(path, "op")) == 5
    marks = [line for line in lines if line.startswith("shell sh cpu.sh")]
    assert marks == ["shell sh cpu.sh loaded", "shell sh cpu.sh ramp", "shell sh cpu.sh dc"]
    assert lines.index("shell sh cpu.sh ramp") < lines.index("op") < lines.index("shell sh cpu.sh dc")


def test_bench_decks_run_in_own_folders(deck_settings):
    settings = {**deck_settings, "configuration": "pullup"}
    config = pad.pad_config()
    decks = {state: bench.bench_deck(TT_025C, settings, config, settings["dir"], state) for state in bench.ENABLED}

    assert sorted(path.parent.name for path, _ in decks.values()) == ["enabled_high", "enabled_low"]
    for state, (path, expect) in decks.items():
        assert path.parent.parent == Path(settings["dir"])
        assert all(name.startswith(("dc." + state + ".", state + ".raw")) for name in expect)
        assert deck_lines(path, "alter vout")[0] == f"alter vout dc={1.8 if state == 'enabled_high' else 0:g}"


def test_bench_deck_bad_inputs(deck_settings, tmp_path):
    settings = {**deck_settings, "configuration": "strong"}
    config = pad.pad_config()

    with pytest.raises(KeyError):
        bench.bench_deck(TT_025C, settings, config, settings["dir"], "enabled_middle")
    with pytest.raises(KeyError):
        bench.bench_deck(TT_025C, {**settings, "configuration": "fast"}, config, settings["dir"], "enabled_low")

    other = tmp_path / "other.spice"
    other.write_text(".subckt sky130_fd_io__top_gpio_ovtv2 PAD VDDIO\n.ends\n")
    with pytest.raises(BenchError, match=f"defines no {sweep.netlist.TOP}"):
        bench.bench_deck(TT_025C, {**settings, "netlist": str(other)}, config, settings["dir"], "enabled_low")
    with pytest.raises(FileNotFoundError):
        bench.bench_deck(TT_025C, {**settings, "netlist": str(tmp_path / "absent.spice")}, config, settings["dir"],
                         "enabled_low")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

USAGE = "usage: python3 -m erpadcurves.bench iv|vt CONFIGURATION [--release]"
SIGNOFF = {"SIGNOFF_CORNER": "tt_025C_3v30", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25",
           "SIGNOFF_VDDIO": "3.3", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "dut.spice",
           "SIGNOFF_DIR": "bench"}


@pytest.mark.parametrize("argv", [[], ["iv"], ["dc", "strong"], ["iv", "strong", "slow"], ["--release"],
                                  ["iv", "--release"], ["iv", "strong", "--relase"], ["iv", "strong", "release"]])
def test_main_wrong_arguments(argv, capsys):
    assert bench.main(argv) == 2
    assert USAGE in capsys.readouterr().err


def test_main_reads_sys_argv(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["erpadcurves.bench", "iv"])

    assert bench.main() == 2
    assert USAGE in capsys.readouterr().err


def test_main_outside_signoff(monkeypatch, capsys):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)

    assert bench.main(["iv", "strong", "--release"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def no_ngspice(*arguments, **keywords):
    raise AssertionError("the bench started ngspice")


# Each fails before any deck is written. ngspice.run is replaced as well, so
# that a reordered run() cannot start a simulation from a unit test.
@pytest.mark.parametrize("changes, argv, message", [
    ({},                        ["iv", "fast"],   "made from the fast configuration"),
    ({"SIGNOFF_VDDIO": "3.31"}, ["iv", "strong"], "differs from the limits file"),
    ({"SIGNOFF_VDD": "1.6"},    ["iv", "strong"], "differs from the limits file"),
])
def test_main_fails_before_simulating(monkeypatch, capsys, tmp_path, changes, argv, message):
    for name, value in {**SIGNOFF, "SIGNOFF_DIR": str(tmp_path / "bench"), **changes}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench.ngspice, "run", no_ngspice)

    assert bench.main(argv) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "bench").exists()


# ----------------------------------------------------------------------
# A run at the wrong temperature
# ----------------------------------------------------------------------

@pytest.mark.parametrize("temperature, fails", [(125.0, False), (25.0, True)])
def test_run_at_the_corner_temperature(tmp_path, temperature, fails):
    deck = tmp_path / "rc.sp"
    deck.write_text(f"* rc at one temperature\n.temp {temperature:g}\nV1 in 0 1\nR1 in out 1k\nC1 out 0 1p\n"
                    ".control\ntran 10p 1n\nwrite rc.raw v(out)\n.endc\n.end\n")
    if fails:
        with pytest.raises(BenchError, match="ran at \\[25.0\\] C, not 125 C"):
            signoffbench.run_at(deck, ["rc.raw"], SS_125C)
    else:
        assert signoffbench.run_at(deck, ["rc.raw"], SS_125C) >= 0
