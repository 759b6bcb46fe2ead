# ----------------------------------------------------------------------
# test_bench.py    Sign-off bench judgement and table read-back
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from erpadcurves import bench, ibis, models, sweep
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

CORNERS = Triple("tt_025C_3v30", "ss_125C_3v00", "ff_n40C_3v60")
VCC = Triple(3.3, 3.0, 3.6)
FF_N40C = sweep.Corner("ff_n40C_3v60", "ff", 1.95, 3.6, -40.0)
CONFIG = {"configuration": {"strong": {"model": "gpiov2_strong"}}}
FILES = {"file": [
    {"name": "one.ibs", "typical": "tt_025C_3v30", "others": ["ss_125C_3v00", "ff_n40C_3v60"]},
    {"name": "two.ibs", "typical": "tt_n40C_3v30", "others": ["ss_n40C_3v00", "ff_n40C_3v60"]},
    {"name": "three.ibs", "typical": "tt_125C_3v30", "others": ["ss_125C_3v00", "ff_125C_3v60"]},
]}


def tables(scale=1.0):
    def table(axis, columns):
        return IVTable(axis, *(np.array(column) * scale for column in columns))
    return {"pulldown": table(PAD_AXIS, PULLDOWN), "pullup": table(VCC_AXIS, PULLUP),
            "gnd_clamp": table(PAD_AXIS, GND_CLAMP), "power_clamp": table(VCC_AXIS, POWER_CLAMP)}


def write_file(folder, name, corners=CORNERS, vcc=VCC, scale=1.0, corner_names=True):
    model = Model(name="gpiov2_strong", model_type="3-state", c_comp=Triple(1.1e-12, 1.0e-12, 1.2e-12),
                  voltage_range=vcc, temperature_range=Triple(25.0, 125.0, -40.0),
                  corners=corners if corner_names else None, **tables(scale))
    path = Path(folder) / name
    ibis.write(IbisFile(file_name=name, file_rev="0.1", source="erpadcurves test", notes=["Test tables."],
                        component="sky130_fd_io__top_gpiov2", manufacturer="test input", selector="gpiov2",
                        models=[model]), path)
    return path


def read_model(path):
    return ibis.read(path).models[0]


def line(x0, x1, y0, y1, x):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def test_table_values_all_differ():
    values = [value for group in (PULLDOWN, PULLUP, GND_CLAMP, POWER_CLAMP) for column in group for value in column]

    assert len(set(values)) == len(values) == 72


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


@pytest.mark.parametrize("state", ["enabled_low", "enabled_high", "three_stated"])
def test_summed_tables_between_rows(tmp_path, state):
    model = read_model(write_file(tmp_path, "one.ibs"))
    found = models.summed_tables(model, "min", 3.0, np.array([5.6, -2.9]), state)

    np.testing.assert_allclose(found, expected_sums()[state], rtol=1e-12)


def test_summed_tables_unknown_state(tmp_path):
    model = read_model(write_file(tmp_path, "one.ibs"))

    with pytest.raises(IVError, match="three_stated_inp_dis"):
        models.summed_tables(model, "typ", 3.3, np.array([1.0]), "three_stated_inp_dis")


def test_summed_tables_past_table_end(tmp_path):
    model = read_model(write_file(tmp_path, "one.ibs"))

    with pytest.raises(IVError, match="outside"):
        models.summed_tables(model, "typ", 3.3, np.array([1.0, 7.201]), "enabled_low")


# ----------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------

def test_column_of(tmp_path):
    model = read_model(write_file(tmp_path, "one.ibs"))

    assert [models.column_of(model, name) for name in ("tt_025C_3v30", "ss_125C_3v00", "ff_n40C_3v60")] == \
        ["typ", "min", "max"]
    with pytest.raises(IVError, match="tt_n40C_3v30"):
        models.column_of(model, "tt_n40C_3v30")


def test_column_of_unnamed_corners(tmp_path):
    model = read_model(write_file(tmp_path, "one.ibs", corner_names=False))

    with pytest.raises(IVError, match="names no corners"):
        models.column_of(model, "tt_025C_3v30")


@pytest.fixture
def two_files(tmp_path, monkeypatch):
    monkeypatch.setattr(models, "ibis_config", lambda: FILES)
    write_file(tmp_path, "one.ibs")
    write_file(tmp_path, "two.ibs", Triple("tt_n40C_3v30", "ff_n40C_3v60", "ss_n40C_3v00"), Triple(3.3, 3.6, 3.0),
               scale=1.5)
    return tmp_path


def test_written_columns_in_every_file(two_files):
    found = bench.written_columns(FF_N40C, "strong", CONFIG, two_files)

    assert [(path, name) for path, _, name in found] == [(two_files / "one.ibs", "max"), (two_files / "two.ibs", "min")]
    assert all(model.name == "gpiov2_strong" for _, model, _ in found)


def test_written_columns_missing_file(two_files):
    (two_files / "two.ibs").unlink()

    with pytest.raises(BenchError, match="two.ibs is missing"):
        bench.written_columns(FF_N40C, "strong", CONFIG, two_files)


def test_written_columns_vcc_differs(two_files):
    write_file(two_files, "two.ibs", Triple("tt_n40C_3v30", "ff_n40C_3v60", "ss_n40C_3v00"), Triple(3.3, 3.601, 3.0))

    with pytest.raises(BenchError, match="Vcc 3.601"):
        bench.written_columns(FF_N40C, "strong", CONFIG, two_files)


def test_written_columns_nothing_found(two_files):
    with pytest.raises(BenchError, match="no written file"):
        bench.written_columns(sweep.Corner("ss_025C_3v00", "ss", 1.6, 3.0, 25.0), "strong", CONFIG, two_files)
    with pytest.raises(BenchError, match="no model gpiov2_slow"):
        bench.written_columns(FF_N40C, "slow", {"configuration": {"slow": {"model": "gpiov2_slow"}}}, two_files)


# ----------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------

def ratio(total, current):
    return abs(total - current) / max(0.02 * abs(current), 100e-6)


def low_sum_at_1v3(scale, column):
    """Enabled-low sum at 1.3 V with Vcc 3.6 V."""
    return scale * (line(0.4, 2.5, GND_CLAMP[column][2], GND_CLAMP[column][3], 1.3)
                    + line(1.1, 3.0, POWER_CLAMP[column][2], POWER_CLAMP[column][3], 2.3)
                    + line(0.4, 2.5, PULLDOWN[column][2], PULLDOWN[column][3], 1.3))


@pytest.mark.parametrize("offset, worst", [(0.4e-3, "one.ibs max"), (-0.4e-3, "two.ibs min")])
def test_judge_worst_in_both_orders(two_files, offset, worst):
    columns = bench.written_columns(FF_N40C, "strong", CONFIG, two_files)
    one, two = low_sum_at_1v3(1.0, 2), low_sum_at_1v3(1.5, 1)
    current = one + offset if offset < 0 else two + offset

    # The point past 2 Vcc lies beyond every table and must not be judged
    points = {"enabled_low": (np.array([1.3, 7.25]), np.array([current, 1.0]))}
    expected = max(ratio(one, current), ratio(two, current))

    assert ratio(one, current) != pytest.approx(ratio(two, current), rel=0.1)
    for order in (columns, columns[::-1]):
        found = bench.judge(order, FF_N40C, points)
        assert found[0] == pytest.approx(expected, rel=1e-9)
        assert found[1] == f"{worst} enabled_low 1.300 V"


def test_judge_worst_state(two_files):
    columns = bench.written_columns(FF_N40C, "strong", CONFIG, two_files)[:1]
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
        assert found[1] == "one.ibs max enabled_high 6.000 V"


def test_judge_without_points_inside(two_files):
    columns = bench.written_columns(FF_N40C, "strong", CONFIG, two_files)

    with pytest.raises(IVError):
        bench.judge(columns, FF_N40C, {"enabled_low": (np.array([-3.7, 7.25]), np.array([0.0, 1.0]))})


# ----------------------------------------------------------------------
# Read-back ratio
# ----------------------------------------------------------------------

def ss_column(low_error, high_error, vcc=3.0):
    v = np.round(np.arange(-34, 69) * 0.1, 10)
    inside = (v >= -3.0) & (v <= 6.0)
    model = Model(name="x", model_type="3-state", c_comp=None, voltage_range=None, temperature_range=None,
                  **tables())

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
    path = write_file(tmp_path, "one.ibs")
    column, sums = ss_column(low_error, high_error)
    index = int(np.flatnonzero(column.v == volts)[0])
    total = sums[state][index]
    error = low_error if state == "enabled_low" else high_error

    found = models.readback_ratio(path, "gpiov2_strong", column)
    assert found[0] == pytest.approx(ratio(total, total + error), rel=1e-9)
    assert found[1] == (state, volts)


def test_readback_ratio_wrong_vcc_or_model(tmp_path):
    path = write_file(tmp_path, "one.ibs")

    with pytest.raises(IVError, match="Vcc"):
        models.readback_ratio(path, "gpiov2_strong", ss_column(0.0, 0.0, vcc=3.3)[0])
    with pytest.raises(IVError, match="no model gpiov2_slow"):
        models.readback_ratio(path, "gpiov2_slow", ss_column(0.0, 0.0)[0])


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

    assert bench.netlist_ports(tmp_path / "deck.sp") == ["PAD", "VDDIO", "VSSIO"]
    assert bench.netlist_ports(tmp_path / "header.spice") is None


@pytest.mark.parametrize("vddio", [3.0, 3.3, 3.6])
def test_dc_points_off_the_build_grid(vddio):
    corner = sweep.Corner("x", "tt", 1.8, vddio, 25.0)
    points = np.array(bench.dc_points_mv(corner))
    vcc = round(vddio * 1000)
    wanted = np.array([-0.95 * vcc, -600, 0.5 * vcc, vcc + 600, 1.95 * vcc])

    assert len(points) == bench.DC_POINTS
    assert np.all(abs(points - wanted) <= bench.OFFSET_MV + 1)
    assert np.all(points % 2 == 1)
    assert np.all((points > -vcc) & (points < 2 * vcc))
    assert bench.dc_points_mv(sweep.Corner("x", "tt", 1.8, 3.3, 25.0)) == [-3129, -593, 1657, 3907, 6443]
