# ----------------------------------------------------------------------
# test_ibis_vt.py    [Ramp] and V-t waveforms, writer and reader
# ----------------------------------------------------------------------

import re
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from erpadcurves.ibis import MAX_VT_ROWS, IbisError, Ramp, Triple, Waveform, parse_number, read, write
from test_ibis import assert_same_model, line_of, receiver_file
from test_reader_fuzz import KINDS, draw, outcome

SMALL_VT = Path(__file__).parent / "cases" / "ibis" / "small_vt.ibs"
SEED     = 6
CASES    = 300

GROUND  = Triple(0.0, 0.0, 0.0)
VCC     = Triple(3.3, 3.0, 3.6)


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def printed(value):
    return float(f"{value:.6e}")


def edge(seed, fixture, rising, rows=200):
    generator = np.random.default_rng(seed)
    time = np.linspace(0.0, 8e-9, rows)
    step = 1.0 / (1.0 + np.exp(-(time - 1e-9) / 2e-10))
    if not rising:
        step = 1.0 - step
    low = fixture.typ / 2
    columns = [low + (1.65 + spread) * step + generator.normal(0.0, 1e-3, rows) for spread in (0.0, -0.15, 0.15)]
    return Waveform(50.0, fixture, time, *columns)


def ramp(seed):
    generator = np.random.default_rng(seed)
    triple = lambda low, high: Triple(*generator.uniform(low, high, 3))
    return Ramp(triple(1.7, 2.2), triple(2e-10, 7e-10), triple(1.7, 2.2), triple(2e-10, 7e-10))


def vt_file():
    ibis = receiver_file()
    for index, model in enumerate(ibis.models[:2]):
        seed = 10 * index
        model.ramp = ramp(seed)
        model.rising = [edge(seed + 1, GROUND, True), edge(seed + 2, VCC, True)]
        model.falling = [edge(seed + 3, GROUND, False), edge(seed + 4, VCC, False)]
    return ibis


def assert_same_triple(read_back, written):
    assert read_back == Triple(*(printed(value) for value in (written.typ, written.min, written.max)))


def assert_same_waveform(read_back, written):
    assert read_back.r_fixture == printed(written.r_fixture)
    assert_same_triple(read_back.v_fixture, written.v_fixture)
    for name in ("time", "typ", "min", "max"):
        np.testing.assert_array_equal(getattr(read_back, name), [printed(value) for value in getattr(written, name)])


def assert_same_timing(model, original):
    if original.ramp is None:
        assert model.ramp is None
    else:
        for name in ("rising_dv", "rising_dt", "falling_dv", "falling_dt"):
            assert_same_triple(getattr(model.ramp, name), getattr(original.ramp, name))
        assert model.ramp.r_load == printed(original.ramp.r_load)
    for name in ("rising", "falling"):
        assert len(getattr(model, name)) == len(getattr(original, name))
        for read_back, written in zip(getattr(model, name), getattr(original, name)):
            assert_same_waveform(read_back, written)


def edited(tmp_path, old, new, source=SMALL_VT):
    text = source.read_text()
    assert text.count(old) == 1, old
    text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path, text


def rows(count, step="p"):
    return "\n".join(f"{index}{step}  1  1  1" for index in range(count))


RISING_ROWS = """0               0               0               0
0.5ns           412.5mV         240.1mV         603.2mV
1.0ns           1.355           1.021           1.702
2.0ns           1.649           1.499           1.799
5.0ns           1.650V          1.500V          1.800V"""
RISING_START   = "[Rising Waveform]               | into 0 V"
FALLING_VCC    = "[Falling Waveform]              | into Vcc"
INPUT_CLAMP    = "[GND Clamp]\n-1.0            -48.0mA"
SLOPE_ROWS     = "\ndV/dt_r  1/1n  1/1n  1/1n\ndV/dt_f  1/1n  1/1n  1/1n\n\n"
FIXTURE_ROWS   = "\nR_fixture = 50\nV_fixture = 0\nV_fixture_min = 0\nV_fixture_max = 0\n0  0  0  0\n\n"


# ----------------------------------------------------------------------
# Writer and round trip
# ----------------------------------------------------------------------

def test_round_trip(tmp_path):
    written = vt_file()
    write(written, tmp_path / "gpiov2.ibs")
    back = read(tmp_path / "gpiov2.ibs")

    assert [model.model_type for model in back.models] == ["3-state", "I/O", "Input"]
    for model, original in zip(back.models, written.models):
        assert_same_model(model, original)
        assert_same_timing(model, original)
    for model in back.models[:2]:
        assert [waveform.v_fixture.typ for waveform in model.rising + model.falling] == [0.0, 3.3, 0.0, 3.3]
    assert (back.models[2].ramp, back.models[2].rising, back.models[2].falling) == (None, [], [])


def test_timing_as_written(tmp_path):
    written = vt_file()
    write(written, tmp_path / "gpiov2.ibs")
    lines = (tmp_path / "gpiov2.ibs").read_text().splitlines()
    block = lines[lines.index("[Model]             gpiov2_strong"):lines.index("[Model]             gpiov2_pullup")]

    titles = [line.split("]")[0] + "]" for line in block if line.startswith("[")]
    assert titles == ["[Model]", "[Temperature Range]", "[Voltage Range]", "[Pulldown]", "[Pullup]", "[GND Clamp]",
                      "[POWER Clamp]", "[Ramp]", "[Rising Waveform]", "[Rising Waveform]", "[Falling Waveform]",
                      "[Falling Waveform]"]
    start = block.index("[Ramp]")
    slope = written.models[0].ramp
    assert block[start + 1].startswith("|")
    label, *pairs = block[start + 2].split()
    assert label == "dV/dt_r"
    assert [parse_number(pair.split("/")[1]) for pair in pairs] == [
        printed(slope.rising_dt.typ), printed(slope.rising_dt.min), printed(slope.rising_dt.max)]
    assert block[start + 3].split()[0] == "dV/dt_f"
    assert block[start + 4] == "R_load = 50"
    start = block.index("[Rising Waveform]")
    assert block[start + 1:start + 5] == ["R_fixture = 50", "V_fixture = 0", "V_fixture_min = 0",
                                          "V_fixture_max = 0"]
    assert block[start + 5].split() == ["|", "time", "V(typ)", "V(min)", "V(max)"]
    assert block[start + 6].split()[0] == "0"
    assert max(len(line) for line in lines) <= 120


def test_driver_without_ramp(tmp_path):
    written = vt_file()
    written.models[0].ramp = None
    write(written, tmp_path / "gpiov2.ibs")
    model = read(tmp_path / "gpiov2.ibs").models[0]
    assert model.ramp is None and len(model.rising) == 2


def test_extreme_ramp_stays_in_line(tmp_path):
    written = vt_file()
    extreme = Triple(-1.234567e-20, 9.876543e25, 1.0)
    written.models[0].ramp = Ramp(extreme, Triple(1.234567e-20, 9.876543e25, 1e-9), extreme, Triple(1.0, 1.0, 1.0),
                                  r_load=1.234567e30)
    write(written, tmp_path / "gpiov2.ibs")
    assert_same_timing(read(tmp_path / "gpiov2.ibs").models[0], written.models[0])


@pytest.mark.parametrize("count", [MAX_VT_ROWS, MAX_VT_ROWS + 1])
def test_writer_row_limit(tmp_path, count):
    written = vt_file()
    written.models[1].falling[1] = edge(5, VCC, False, count)
    if count > MAX_VT_ROWS:
        with pytest.raises(ValueError, match=rf"\[Falling Waveform\] of gpiov2_pullup has {count} rows"):
            write(written, tmp_path / "gpiov2.ibs")
        return
    write(written, tmp_path / "gpiov2.ibs")
    back = read(tmp_path / "gpiov2.ibs").models[1].falling[1]
    assert len(back.time) == MAX_VT_ROWS
    assert_same_waveform(back, written.models[1].falling[1])


def rising(ibis):
    return ibis.models[0].rising[0]


def set_time(index, value):
    def change(ibis):
        rising(ibis).time[index] = value(rising(ibis).time) if callable(value) else value
    return change


def set_attribute(target, name, value):
    def change(ibis):
        setattr(target(ibis), name, value)
    return change


def ramp_of(index):
    return lambda ibis: ibis.models[index].ramp


def on_input(name, value):
    def change(ibis):
        setattr(ibis.models[2], name, value)
    return change


WRITER_REFUSALS = [
    # change, message
    (set_attribute(rising, "typ", np.zeros(199)), r"\[Rising Waveform\] of gpiov2_strong has 200 rows, columns of"),
    (set_attribute(rising, "time", np.zeros(0)), r"\[Rising Waveform\] of gpiov2_strong has 0 rows"),
    (set_time(5, lambda time: time[3]), r"\[Rising Waveform\] of gpiov2_strong .* does not increase"),
    (set_time(5, lambda time: time[4] * (1 + 1e-8)), r"\[Rising Waveform\] of gpiov2_strong .* does not increase"),
    (set_time(0, -1e-15), r"\[Rising Waveform\] of gpiov2_strong starts at .* before 0"),
    (set_time(7, np.nan), r"\[Rising Waveform\] of gpiov2_strong holds a value that is not finite"),
    (set_attribute(rising, "r_fixture", np.inf), r"\[Rising Waveform\] of gpiov2_strong holds a value"),
    (set_attribute(rising, "v_fixture", Triple(0.0, np.nan, 0.0)), r"\[Rising Waveform\] of gpiov2_strong holds"),
    (set_attribute(rising, "r_fixture", 0.0), r"\[Rising Waveform\] of gpiov2_strong has R_fixture 0.0"),
    (set_attribute(rising, "r_fixture", -50.0), r"\[Rising Waveform\] of gpiov2_strong has R_fixture -50.0"),
    (set_attribute(ramp_of(1), "r_load", 0.0), r"\[Ramp\] of gpiov2_pullup has R_load 0.0"),
    (set_attribute(ramp_of(1), "r_load", np.nan), r"\[Ramp\] of gpiov2_pullup has R_load nan"),
    (set_attribute(ramp_of(0), "falling_dt", Triple(1e-9, 0.0, 1e-9)),
     r"\[Ramp\] of gpiov2_strong has a dV/dt_f time that is not positive"),
    (set_attribute(ramp_of(0), "rising_dt", Triple(1e-9, 1e-9, -1e-9)),
     r"\[Ramp\] of gpiov2_strong has a dV/dt_r time that is not positive"),
    (set_attribute(ramp_of(0), "rising_dv", Triple(np.inf, 1.0, 1.0)), r"\[Ramp\] of gpiov2_strong holds a dV/dt_r"),
    (on_input("ramp", Ramp(VCC, VCC, VCC, VCC)), r"Input model gpiov2_in_pullup cannot have \[Ramp\]"),
    (on_input("rising", [edge(1, GROUND, True)]), r"Input model gpiov2_in_pullup cannot have \[Rising Waveform\]"),
    (on_input("falling", [edge(1, GROUND, False)]), r"Input model gpiov2_in_pullup cannot have \[Falling Waveform\]"),
]


@pytest.mark.parametrize("change, message", WRITER_REFUSALS, ids=[str(index) for index in range(len(WRITER_REFUSALS))])
def test_writer_refuses(tmp_path, change, message):
    ibis = vt_file()
    change(ibis)
    with pytest.raises(ValueError, match=message):
        write(ibis, tmp_path / "gpiov2.ibs")


@pytest.mark.parametrize("change", [set_attribute(rising, "r_fixture", 1e-3), set_time(0, 0.0),
                                    set_time(5, lambda time: time[4] * (1 + 1e-5))])
def test_writer_limits_just_inside(tmp_path, change):
    ibis = vt_file()
    change(ibis)
    write(ibis, tmp_path / "gpiov2.ibs")
    assert_same_waveform(read(tmp_path / "gpiov2.ibs").models[0].rising[0], rising(ibis))


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

def test_small_case_reads():
    driver, receiver = read(SMALL_VT).models
    assert driver.ramp == Ramp(Triple(1.98, 1.71, 2.2), Triple(0.412e-9, 0.655e-9, 298.5e-12),
                               Triple(1.97, 1.69, 2.19), Triple(0.398e-9, 0.62e-9, 0.281e-9), r_load=50.0)
    assert [waveform.v_fixture for waveform in driver.rising] == [GROUND, VCC]
    assert [waveform.v_fixture for waveform in driver.falling] == [GROUND, VCC]
    assert all(waveform.r_fixture == 50.0 for waveform in driver.rising + driver.falling)

    first = driver.rising[0]
    assert list(first.time) == [0.0, 0.5e-9, 1.0e-9, 2.0e-9, 5.0e-9]
    assert (first.typ[1], first.min[1], first.max[4]) == (0.4125, 0.2401, 1.8)
    assert driver.falling[0].max[3] == 0.8e-3 and driver.falling[1].min[0] == 3.0
    assert (receiver.ramp, receiver.rising, receiver.falling) == (None, [], [])


@pytest.mark.parametrize("old, new, r_load", [
    ("R_load = 50Ohm\n", "", 50.0),
    ("R_load = 50Ohm", "r_load=75", 75.0),
])
def test_r_load(tmp_path, old, new, r_load):
    path, _ = edited(tmp_path, old, new)
    assert read(path).models[0].ramp.r_load == r_load


@pytest.mark.parametrize("count", [MAX_VT_ROWS, MAX_VT_ROWS + 1])
def test_reader_row_limit(tmp_path, count):
    path, text = edited(tmp_path, RISING_ROWS, rows(count))
    if count > MAX_VT_ROWS:
        with pytest.raises(IbisError, match=rf":{line_of(text, f'{MAX_VT_ROWS}p  1')}: .*more than {MAX_VT_ROWS} rows"):
            read(path)
        return
    back = read(path).models[0].rising[0]
    assert len(back.time) == MAX_VT_ROWS and back.time[-1] == (MAX_VT_ROWS - 1) * 1e-12


GARBLED = [
    # old text, new text, text on the failing line, message
    ("1.0ns           1.355", "0.5ns           1.355", "0.5ns           1.355", "time 0.5ns does not increase"),
    ("0               0               0               0\n0.5ns           412.5mV",
     "-1ps            0               0               0\n0.5ns           412.5mV", "-1ps", "starts at -1ps, before 0"),
    ("V_fixture = 0\nV_fixture_min = 0V", "V_fixture_min = 0V", RISING_START,
     r"\[Rising Waveform\] of small_drv has no V_fixture$"),
    ("V_fixture_min=3.0\n", "", FALLING_VCC, r"\[Falling Waveform\] of small_drv has no V_fixture_min$"),
    ("R_fixture=50\n", "", FALLING_VCC, r"has no R_fixture$"),
    ("V_fixture_max   =   3.6V", "V_fixture_max   =   3.6V\nv_fixture_max = 3.6", "v_fixture_max = 3.6",
     "v_fixture_max appears twice"),
    ("5.0ns           3.3             3.0             3.6", "5.0ns  3.3  3.0  3.6\nR_fixture = 50   | late",
     "| late", r"R_fixture after the table of \[Rising Waveform\] of small_drv"),
    ("R_fixture = 50\nV_fixture = 0\nV_fixture_min = 0V", "R_fixture = 0\nV_fixture = 0\nV_fixture_min = 0V",
     "R_fixture = 0", "R_fixture of .* must be a positive resistance"),
    ("V_fixture_max   =   3.6V", "V_fixture_max      3.6V", "V_fixture_max      3.6V",
     "V_fixture_max must be written as 'V_fixture_max = value'"),
    ("2.0ns           1.649           1.499           1.799", "2.0ns           1.649           1.499",
     "2.0ns           1.649", "needs 4 columns .* found 3"),
    ("5.0ns           1.650V          1.500V          1.800V", "5.0ns  1.650V  NA  1.800V", "5.0ns  1.650V",
     "NA is not accepted"),
    (RISING_ROWS, "", RISING_START, r"\[Rising Waveform\] of small_drv has no table"),
    (RISING_START, "[Rising Waveform]  typ", "[Rising Waveform]  typ", r"unexpected text after \[Rising Waveform\]"),
    ("1.71/0.655n", "0.9/", "dV/dt_r", r"dV/dt_r entry '0\.9/' must be written as dv/dt"),
    ("1.69V/620ps", "/620ps", "dV/dt_f", r"dV/dt_f entry '/620ps' must be written as dv/dt"),
    ("1.69V/620ps", "1.69/620/1", "dV/dt_f", "must be written as dv/dt"),
    ("1.69V/620ps", "1.69V/620q", "dV/dt_f", "unknown unit suffix"),
    ("2.2/298.5ps", "NA", "dV/dt_r", "NA is not accepted"),
    ("2.2/298.5ps", "NA/298.5ps", "dV/dt_r", "NA is not accepted"),
    ("1.98V/0.412ns", "1.98V/0ns", "dV/dt_r", "entry 1.98V/0ns has a time that is not positive"),
    ("1.98V/0.412ns", "1.98V/-0.412ns", "dV/dt_r", "not positive"),
    ("   2.2/298.5ps", "", "dV/dt_r", "dV/dt_r needs 3 columns .* found 2"),
    ("dV/dt_f         1.97/0.398n     1.69V/620ps     2.19/0.281ns    | 20 to 80 %\n", "", "[Ramp]",
     r"\[Ramp\] of small_drv has no dV/dt_f"),
    ("R_load = 50Ohm", "R_load = 50Ohm\nDV/DT_R  1/1n  1/1n  1/1n", "DV/DT_R", r"dV/dt_r appears twice in \[Ramp\]"),
    ("R_load = 50Ohm", "R_load 50Ohm", "R_load 50Ohm", "R_load must be written as 'R_load = value'"),
    ("R_load = 50Ohm", "R_load = 0", "R_load = 0", "R_load of small_drv must be a positive resistance"),
    ("R_load = 50Ohm", "C_load = 5pF", "C_load", r"unknown row C_load in \[Ramp\] of small_drv"),
    ("[Ramp]\n", "[Ramp]  typ\n", "[Ramp]  typ", r"unexpected text after \[Ramp\]"),
    ("R_load = 50Ohm\n", "R_load = 50Ohm\n\n[Ramp]   | again" + SLOPE_ROWS, "| again",
     r"\[Ramp\] appears twice in \[Model\] small_drv"),
    ("[Model]         small_drv", "[Ramp]   | before a model" + SLOPE_ROWS + "[Model]         small_drv",
     "| before a model", r"\[Ramp\] outside a \[Model\]"),
    (INPUT_CLAMP, "[Ramp]   | on an input" + SLOPE_ROWS + INPUT_CLAMP, "| on an input",
     r"Input model small_in cannot have \[Ramp\]"),
    (INPUT_CLAMP, "[Falling Waveform]   | on an input" + FIXTURE_ROWS + INPUT_CLAMP, "| on an input",
     r"Input model small_in cannot have \[Falling Waveform\]"),
    (INPUT_CLAMP, "[Rising Waveform]   | on an input" + FIXTURE_ROWS + INPUT_CLAMP, "| on an input",
     r"Input model small_in cannot have \[Rising Waveform\]"),
    ("[End]", "[End]\n[Rising Waveform]   | late" + FIXTURE_ROWS, "| late", r"\[Rising Waveform\] after \[End\]"),
]


@pytest.mark.parametrize("old, new, failing, message", GARBLED,
                         ids=[f"{index}-{case[3][:28]}" for index, case in enumerate(GARBLED)])
def test_garbled(tmp_path, old, new, failing, message):
    path, text = edited(tmp_path, old, new)
    with pytest.raises(IbisError, match=rf"^{re.escape(str(path))}:{line_of(text, failing)}: .*{message}"):
        read(path)


@pytest.mark.parametrize("name", ["L_fixture", "C_fixture", "L_dut", "R_dut", "C_dut"])
def test_fixture_parasitics_refused(tmp_path, name):
    path, text = edited(tmp_path, "V_fixture_max   =   3.6V", f"V_fixture_max   =   3.6V\n{name} = 1n")
    with pytest.raises(IbisError, match=rf":{line_of(text, name)}: unknown subparameter {name} in "
                                        r"\[Rising Waveform\] of small_drv"):
        read(path)


def test_waveform_moved_to_the_input_model(tmp_path):
    text = SMALL_VT.read_text()
    start, end = text.index(FALLING_VCC), text.index("[Model]         small_in")
    path = tmp_path / SMALL_VT.name
    path.write_text(text[:start] + text[end:text.index("[End]")] + text[start:end] + "[End]\n")
    moved = path.read_text()
    with pytest.raises(IbisError, match=rf":{line_of(moved, FALLING_VCC)}: Input model small_in cannot have"):
        read(path)


# ----------------------------------------------------------------------
# Seeded line mutations
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def fuzz_results(tmp_path_factory):
    path = tmp_path_factory.mktemp("fuzz_vt") / SMALL_VT.name
    lines = SMALL_VT.read_text().splitlines()
    return [(index, kind, line, change, outcome(path, mutated))
            for index, kind, line, change, mutated in draw(lines, SEED, CASES)]


def test_fuzz_case_parses_unchanged(tmp_path):
    assert outcome(tmp_path / SMALL_VT.name, SMALL_VT.read_text().splitlines()) == "parsed"


def test_fuzz_parses_or_names_a_line(fuzz_results):
    assert len(fuzz_results) == CASES
    failures = [f"case {index}, {kind}, line {line} ({change}): {result}"
                for index, kind, line, change, result in fuzz_results if result not in ("parsed", "rejected")]
    assert not failures, "\n".join(failures)


def test_fuzz_reaches_the_timing_tables(fuzz_results):
    text = SMALL_VT.read_text()
    first, last = line_of(text, "[Ramp]"), line_of(text, "[Model]         small_in")
    timing = [result for _, _, line, _, result in fuzz_results if first <= line < last]
    rejected = Counter(kind for _, kind, _, _, result in fuzz_results if result == "rejected")
    assert len(timing) >= CASES // 3 and "rejected" in timing
    assert all(rejected[kind] > 0 for kind in KINDS), rejected
