# ----------------------------------------------------------------------
# test_ibis.py    IBIS writer and strict reader
# ----------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from erpadcurves.ibis import (IV_TABLES, IbisError, IbisFile, IVTable, Model, Triple,
                              format_current, parse_number, read, write)

SMALL = Path(__file__).parent / "cases" / "ibis" / "small.ibs"
ROWS = 100


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def random_table(seed, rows=ROWS):
    generator = np.random.default_rng(seed)
    voltage = np.linspace(-4.2, 7.2, rows)
    columns = [generator.choice([-1, 1], rows) * 10 ** generator.uniform(-9, 0.5, rows) for _ in range(3)]
    return IVTable(voltage, *columns)


def gpio_file(name="gpiov2.ibs", voltage_range=Triple(3.3, 3.0, 3.6), tables=None):
    tables = tables or [random_table(seed) for seed in range(4)]
    model = Model(
        name="gpiov2_strong",
        model_type="3-state",
        c_comp=Triple(1.117e-12, 1.084e-12, 1.151e-12),
        voltage_range=voltage_range,
        temperature_range=Triple(25.0, 125.0, -40.0),
        pulldown=tables[0],
        pullup=tables[1],
        gnd_clamp=tables[2],
        power_clamp=tables[3],
        corners=Triple("tt_025C_3v30", "ss_125C_3v00", "ff_n40C_3v60"),
        description="Strong driver, SLOW=0",
    )
    return IbisFile(
        file_name=name,
        file_rev="0.1",
        source="erpadcurves test",
        notes=["Die only, no package.", "Currents are positive into the pad."],
        component="sky130_fd_io__top_gpiov2",
        manufacturer="test input",
        selector="gpiov2",
        models=[model],
    )


def assert_same(read_back, written):
    assert read_back.voltage.shape == written.voltage.shape
    for name in ("voltage", "typ", "min", "max"):
        np.testing.assert_allclose(getattr(read_back, name), getattr(written, name), rtol=1e-6, atol=0)


def line_of(text, fragment):
    return next(number for number, line in enumerate(text.splitlines(), 1) if fragment in line)


def edited(tmp_path, old, new, name="small.ibs"):
    text = SMALL.read_text()
    assert text.count(old) == 1
    text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path, text


# ----------------------------------------------------------------------
# Writer and round trip
# ----------------------------------------------------------------------

def test_round_trip(tmp_path):
    written = gpio_file()
    write(written, tmp_path / "gpiov2.ibs")
    back = read(tmp_path / "gpiov2.ibs")

    for name in ("file_name", "file_rev", "source", "notes", "component", "manufacturer", "selector"):
        assert getattr(back, name) == getattr(written, name)
    model, original = back.models[0], written.models[0]
    for name in ("name", "model_type", "corners", "description"):
        assert getattr(model, name) == getattr(original, name)
    for name in ("c_comp", "voltage_range", "temperature_range"):
        for column in ("typ", "min", "max"):
            assert getattr(getattr(model, name), column) == pytest.approx(
                getattr(getattr(original, name), column), rel=1e-6, abs=0)
    for _, attribute in IV_TABLES:
        assert_same(getattr(model, attribute), getattr(original, attribute))


def test_small_currents_keep_their_digits(tmp_path):
    table = IVTable([-1.0, 0.0, 1.0], [-1.234567e-9, 0.0, 2.345678e-9],
                    [-3.2e-8, -1.0e-12, 3.4e-15], [-2.4e-9, 1.0e-18, 4.5e-21])
    written = gpio_file(tables=[table] * 4)
    write(written, tmp_path / "gpiov2.ibs")
    assert_same(read(tmp_path / "gpiov2.ibs").models[0].gnd_clamp, table)


@pytest.mark.parametrize("swap", [False, True])
def test_columns_stay_where_written(tmp_path, swap):
    # Pull-down strength puts the second column low, leakage puts it high.
    voltage = [-1.0, 1.65, 3.3]
    strong = IVTable(voltage, [-0.05, 0.030, 0.05], [-0.04, 0.024, 0.04], [-0.06, 0.036, 0.06])
    leak = IVTable(voltage, [-0.05, 8.0e-9, 1.0e-8], [-0.04, 32.0e-9, 4.0e-8], [-0.06, 2.4e-9, 3.0e-9])
    voltage_range = Triple(3.3, 3.0, 3.6)
    if swap:
        strong = IVTable(voltage, strong.typ, strong.max, strong.min)
        leak = IVTable(voltage, leak.typ, leak.max, leak.min)
        voltage_range = Triple(3.3, 3.6, 3.0)
    written = gpio_file(voltage_range=voltage_range, tables=[strong, strong, leak, leak])
    write(written, tmp_path / "gpiov2.ibs")

    back = read(tmp_path / "gpiov2.ibs").models[0]
    assert back.voltage_range == voltage_range
    assert_same(back.pulldown, strong)
    assert_same(back.gnd_clamp, leak)


def test_current_format():
    assert re.fullmatch(r"12\.30*m", format_current(0.0123))
    assert re.fullmatch(r"2\.50*n", format_current(2.5e-9))
    assert parse_number(format_current(0.0123)) == 0.0123
    assert parse_number(format_current(2.5e-9)) == 2.5e-9
    assert format_current(-0.99999996) == "-1"


def failed_point(ibis):
    ibis.models[0].pulldown.min[3] = np.nan


def too_many_rows(ibis):
    ibis.models[0].pulldown = random_table(9, ROWS + 1)


def other_name(ibis):
    ibis.file_name = "other.ibs"


def long_note(ibis):
    ibis.notes.append("n" * 121)


@pytest.mark.parametrize("change, message", [
    (failed_point, "not finite"),
    (too_many_rows, "101 rows"),
    (other_name, "File Name"),
    (long_note, "longer than 120"),
])
def test_writer_refuses(tmp_path, change, message):
    ibis = gpio_file()
    change(ibis)
    with pytest.raises(ValueError, match=message):
        write(ibis, tmp_path / "gpiov2.ibs")


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

def test_small_case_reads():
    ibis = read(SMALL)
    model = ibis.models[0]
    assert ibis.selector == "small" and model.description == "Test driver"
    assert model.corners == Triple("c_typ", "c_min", "c_max")
    assert model.c_comp == Triple(1.117e-12, 1.0e-12, 1.2e-12)
    assert model.voltage_range == Triple(3.3, 3.0, 3.6)
    assert model.gnd_clamp.typ[1] == -2.5e-9 and model.power_clamp.max[0] == -0.055
    assert ibis.notes == ["Three rows in every table."]


def test_comment_char(tmp_path):
    path = tmp_path / "small.ibs"
    head, rest = SMALL.read_text().split("[File Name]")
    path.write_text(head + "[Comment Char] #_char\n[File Name]" + rest.replace("|", "#"))
    assert read(path).models[0].c_comp.typ == 1.117e-12


def test_limits_just_inside(tmp_path):
    rows = "\n".join(f"{index}  1m  2m  3m" for index in range(ROWS))
    note = "n" * 120
    path, _ = edited(tmp_path, "Three rows in every table.", note)
    assert read(path).notes[0] == note
    path, _ = edited(tmp_path, "-1.0            -12.5mA   -10.0mA   -15.0mA\n0               0         0         0\n"
                               "1.0             20.0mA    15.0mA    25.0mA", rows)
    assert len(read(path).models[0].pulldown.voltage) == ROWS


PULLDOWN_ROWS = ("-1.0            -12.5mA   -10.0mA   -15.0mA\n0               0         0         0\n"
                 "1.0             20.0mA    15.0mA    25.0mA")
MODEL_START = "[Model]         small_drv"

GARBLED = [
    # old text, new text, text on the failing line ("" for the last line), message
    ("[Manufacturer]  test input", "[Maker]  test input", "[Maker]", "unknown keyword"),
    ("1.0             20.0mA    15.0mA    25.0mA", "1.0  20.0mA  15.0mA", "1.0  20.0mA", "needs 4 columns"),
    ("C_comp          1.117pF   1.0pF     1.2pF", "C_comp  1.117pF  1.0pF", "C_comp", "needs 3 columns"),
    ("1.0             30.0mA", "1.0             1.5q", "1.5q", "unknown unit suffix"),
    ("3.3V      3.0V", "3.3X      3.0V", "3.3X", "unknown unit suffix"),
    ("-50.0mA   -40.0mA", "-50.0mA   -4.0.0mA", "-4.0.0mA", "is not a number"),
    ("2.5n      2.0n", "2.5n      NA", "NA", "NA is not accepted"),
    (PULLDOWN_ROWS, "\n".join(f"{index}  1m  2m  3m" for index in range(ROWS + 1)), f"{ROWS}  1m", "more than 100 rows"),
    ("0               0         0         0\n1.0             20.0mA",
     "0               0         0         0\n0               20.0mA", "0               20.0mA", "does not increase"),
    ("-1.0            -50.0mA   -40.0mA   -60.0mA\n0               -2.5nA    -1.0nA    -4.0nA\n"
     "1.0             1.5e-9    1.0e-9    2.0e-9\n", "", "[GND Clamp]", "is empty"),
    ("Model_type      3-state\n", "", MODEL_START, "has no Model_type"),
    ("[File Name]     small.ibs", "[File Name]     other.ibs", "other.ibs", "differs"),
    ("[Pin]           signal_name", "[Model Selector] x\n[Pin]           signal_name", "[Pin]", "out of order"),
    ("Three rows in every table.", "n" * 121, "nnnn", "longer than 120"),
    ("Corners of small_drv", "Corners of other_drv", "other_drv", "has no \\[Model\\]"),
    ("PAD             PAD             small", "PAD  PAD  other", "PAD  PAD", "not the \\[Model Selector\\]"),
    ("R_pkg           0 ", "R_pkg           1m", "R_pkg", "die only"),
    ("Model_type      3-state", "Model_type      Output", "Model_type", "Model_type must be"),
    ("Model_type      3-state", "Model_type      3-state\nPolarity        Non-Inverting", "Polarity", "unknown subparameter"),
    ("[End]", "[End]\ntrailing text", "[End]", "text after \\[End\\]"),
    ("[End]", "[Model]  small_drv\n[End]", "[Model]  small_drv", "defined twice"),
    ("[IBIS Ver]      5.0\n", "", "", r"missing \[IBIS Ver\]"),
    ("[File Name]     small.ibs\n", "", "", r"missing \[File Name\]"),
    ("[File Rev]      0.1\n", "", "", r"missing \[File Rev\]"),
    ("[Component]     sky130_fd_io__top_gpiov2\n", "", "", r"missing \[Component\]"),
    ("[Manufacturer]  test input\n", "", "", r"missing \[Manufacturer\]"),
    ("[Package]\n", "", "", r"missing \[Package\]"),
    ("[Pin]           signal_name     model_name\nPAD             PAD             small\n", "", "",
     r"missing \[Pin\]"),
]


@pytest.mark.parametrize("old, new, failing, message", GARBLED, ids=[case[3][:24] for case in GARBLED])
def test_garbled(tmp_path, old, new, failing, message):
    path, text = edited(tmp_path, old, new)
    line = line_of(text, failing) if failing else len(text.splitlines())
    with pytest.raises(IbisError, match=rf"^{re.escape(str(path))}:{line}: .*{message}"):
        read(path)


def test_missing_model(tmp_path):
    text = SMALL.read_text()
    path, text = edited(tmp_path, text[text.index(MODEL_START):text.index("[End]")], "")
    with pytest.raises(IbisError, match=rf":{len(text.splitlines())}: missing \[Model\]"):
        read(path)


def test_file_name_in_upper_case(tmp_path):
    path, text = edited(tmp_path, "[File Name]     small.ibs", "[File Name]     Small.ibs", "Small.ibs")
    with pytest.raises(IbisError, match=rf":{line_of(text, 'Small.ibs')}: .*lower-case"):
        read(path)


def test_missing_file(tmp_path):
    with pytest.raises(IbisError, match=r"nokit\.ibs:0: cannot read"):
        read(tmp_path / "nokit.ibs")


# ----------------------------------------------------------------------
# Enable polarity
# ----------------------------------------------------------------------

@pytest.mark.parametrize("enable", ["Active-Low", "Active-High"])
def test_enable_round_trip(tmp_path, enable):
    data = gpio_file()
    data.models[0].enable = enable
    path = tmp_path / "gpiov2.ibs"
    write(data, path)

    assert read(path).models[0].enable == enable


def test_enable_garbled(tmp_path):
    data = gpio_file()
    data.models[0].enable = "Active-Low"
    path = tmp_path / "gpiov2.ibs"
    write(data, path)
    text = path.read_text().replace("Active-Low", "Active-Sideways")
    path.write_text(text)
    line = text.splitlines().index(next(row for row in text.splitlines() if row.startswith("Enable"))) + 1

    with pytest.raises(IbisError, match=f":{line}:.*Enable"):
        read(path)
