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
RECEIVERS = Path(__file__).parent / "cases" / "ibis" / "small_receivers.ibs"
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


def edited(tmp_path, old, new, name="small.ibs", source=SMALL):
    text = source.read_text()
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


# ----------------------------------------------------------------------
# Receivers, writer
# ----------------------------------------------------------------------

def receiver_file():
    ibis = gpio_file()
    driver = ibis.models[0]
    common = dict(voltage_range=driver.voltage_range, temperature_range=driver.temperature_range,
                  corners=driver.corners)
    pullup = Model(
        name="gpiov2_pullup",
        model_type="I/O",
        c_comp=Triple(1.212e-12, 1.176e-12, 1.249e-12),
        pulldown=random_table(4),
        pullup=random_table(5),
        gnd_clamp=random_table(6),
        power_clamp=random_table(7),
        description="Strong driver with weak pull-up",
        enable="Active-Low",
        vinl=Triple(1.234567, 1.1, 1.345678),
        vinh=Triple(2.012345, 1.9, 2.15),
        **common,
    )
    receiver = Model(
        name="gpiov2_in_pullup",
        model_type="Input",
        c_comp=Triple(0.945e-12, 0.921e-12, 0.973e-12),
        pulldown=None,
        pullup=None,
        gnd_clamp=random_table(8),
        power_clamp=random_table(9),
        description="Input with weak pull-up",
        vinl=Triple(1.3, 1.2, 1.45),
        vinh=Triple(1.95, 1.8, 2.1),
        **common,
    )
    ibis.models += [pullup, receiver]
    return ibis


def assert_same_model(model, original):
    for name in ("name", "model_type", "corners", "description", "enable"):
        assert getattr(model, name) == getattr(original, name)
    for name in ("c_comp", "voltage_range", "temperature_range", "vinl", "vinh"):
        if getattr(original, name) is None:
            assert getattr(model, name) is None
            continue
        for column in ("typ", "min", "max"):
            assert getattr(getattr(model, name), column) == pytest.approx(
                getattr(getattr(original, name), column), rel=1e-6, abs=0)
    for _, attribute in IV_TABLES:
        if getattr(original, attribute) is None:
            assert getattr(model, attribute) is None
        else:
            assert_same(getattr(model, attribute), getattr(original, attribute))


def test_three_kinds_round_trip(tmp_path):
    written = receiver_file()
    write(written, tmp_path / "gpiov2.ibs")
    back = read(tmp_path / "gpiov2.ibs")

    assert [model.model_type for model in back.models] == ["3-state", "I/O", "Input"]
    for model, original in zip(back.models, written.models):
        assert_same_model(model, original)


def test_input_model_as_written(tmp_path):
    write(receiver_file(), tmp_path / "gpiov2.ibs")
    text = (tmp_path / "gpiov2.ibs").read_text()
    block = text[text.index("[Model]             gpiov2_in_pullup"):].splitlines()

    assert block[:4] == ["[Model]             gpiov2_in_pullup", "Model_type          Input",
                         "Vinl = 1.3V", "Vinh = 1.95V"]
    titles = [line.split("]")[0] + "]" for line in block if line.startswith("[")]
    assert titles == ["[Model]", "[Temperature Range]", "[Voltage Range]", "[Model Spec]",
                      "[GND Clamp]", "[POWER Clamp]", "[End]"]
    spec = block.index("[Model Spec]")
    assert block[spec + 1].startswith("|")
    assert block[spec + 2].split() == ["Vinh", "1.95", "1.8", "2.1"]
    assert block[spec + 3].split() == ["Vinl", "1.3", "1.2", "1.45"]
    assert not any(line.startswith("Enable") for line in block)


REFUSALS = [
    # model, changed attributes, message
    (2, {"vinl": None}, "Input model gpiov2_in_pullup needs both Vinl and Vinh"),
    (2, {"vinh": None}, "Input model gpiov2_in_pullup needs both Vinl and Vinh"),
    (1, {"vinl": None, "vinh": None}, "I/O model gpiov2_pullup needs both Vinl and Vinh"),
    (0, {"vinl": Triple(1.0, 1.0, 1.0)}, "3-state model gpiov2_strong cannot have Vinl or Vinh"),
    (0, {"vinh": Triple(2.0, 2.0, 2.0)}, "3-state model gpiov2_strong cannot have Vinl or Vinh"),
    (2, {"pulldown": random_table(10)}, r"Input model gpiov2_in_pullup cannot have \[Pulldown\]"),
    (2, {"pullup": random_table(11)}, r"Input model gpiov2_in_pullup cannot have \[Pulldown\] or \[Pullup\]"),
    (2, {"enable": "Active-Low"}, "Input model gpiov2_in_pullup cannot have an Enable"),
    (1, {"vinl": Triple(2.012345, 1.1, 1.345678)}, "of gpiov2_pullup is not below Vinh .* typ column"),
    (1, {"vinl": Triple(1.234567, 1.95, 1.345678)}, "of gpiov2_pullup is not below Vinh .* min column"),
    (2, {"vinl": Triple(1.3, 1.2, 2.2)}, "of gpiov2_in_pullup is not below Vinh .* max column"),
]


@pytest.mark.parametrize("index, changes, message", REFUSALS,
                         ids=[f"{case[0]}-{'-'.join(case[1])}" for case in REFUSALS])
def test_writer_refuses_receiver(tmp_path, index, changes, message):
    ibis = receiver_file()
    for name, value in changes.items():
        setattr(ibis.models[index], name, value)
    with pytest.raises(ValueError, match=message):
        write(ibis, tmp_path / "gpiov2.ibs")


@pytest.mark.parametrize("column", ["typ", "min", "max"])
def test_threshold_order_limit(tmp_path, column):
    ibis = receiver_file()
    model = ibis.models[2]
    high = getattr(model.vinh, column)

    setattr(model.vinl, column, high)
    with pytest.raises(ValueError, match=f"not below Vinh .* {column} column"):
        write(ibis, tmp_path / "gpiov2.ibs")

    setattr(model.vinl, column, high - 1e-3)
    write(ibis, tmp_path / "gpiov2.ibs")
    assert getattr(read(tmp_path / "gpiov2.ibs").models[2].vinl, column) == pytest.approx(high - 1e-3, rel=1e-9)


def test_thresholds_equal_once_printed(tmp_path):
    ibis = receiver_file()
    ibis.models[1].vinl = Triple(2.0123448, 1.1, 1.345678)
    with pytest.raises(ValueError, match="typ column"):
        write(ibis, tmp_path / "gpiov2.ibs")


# ----------------------------------------------------------------------
# Receivers, reader
# ----------------------------------------------------------------------

def test_receiver_case_reads():
    pullup, receiver = read(RECEIVERS).models
    assert (pullup.model_type, pullup.enable) == ("I/O", "Active-Low")
    assert pullup.vinl == Triple(1.1, 1.0, 1.2) and pullup.vinh == Triple(1.9, 1.75, 2.05)
    assert (receiver.model_type, receiver.enable) == ("Input", "")
    assert receiver.vinl == Triple(1.25, 1.15, 1.35) and receiver.vinh == Triple(1.85, 1.7, 2.0)
    assert receiver.pulldown is None and receiver.pullup is None
    assert receiver.gnd_clamp.typ[0] == -0.048


@pytest.mark.parametrize("written", ["Vinl=1.1V", "Vinl =1.1", "VINL   =   1100mV", "vinl= 1.1e0V"])
def test_threshold_spellings(tmp_path, written):
    path, _ = edited(tmp_path, "Vinl = 1.1V", written, "small_receivers.ibs", RECEIVERS)
    assert read(path).models[0].vinl.typ == 1.1


def test_open_drain_may_carry_thresholds(tmp_path):
    path, _ = edited(tmp_path, "Model_type      I/O\n", "Model_type      I/O_open_drain\n",
                     "small_receivers.ibs", RECEIVERS)
    assert read(path).models[0].vinh == Triple(1.9, 1.75, 2.05)


IN_CLAMP       = "[GND Clamp]\n-1.0            -48.0mA"
IN_DRIVER_ROWS = "\n-1.0  -1m  -1m  -1m\n1.0  1m  1m  1m\n\n"
IO_VINL_ROW    = "Vinl            1.1V      1.0V      1.2V"
IN_VINL_ROW    = "Vinl            1250mV    1150mV    1350mV"

RECEIVERS_GARBLED = [
    # old text, new text, text on the failing line, message
    (IN_VINL_ROW, f"Vmeas           1.5       1.5       1.5\n{IN_VINL_ROW}", "Vmeas",
     r"unknown row Vmeas in \[Model Spec\]"),
    (IN_VINL_ROW, f"{IN_VINL_ROW}\nVINL            1260mV    1160mV    1360mV", "1260mV",
     r"Vinl appears twice in \[Model Spec\]"),
    ("[Model]         small_io", "[Model Spec]\nVinh  2  2  2\nVinl  1  1  1\n\n[Model]         small_io",
     "[Model Spec]", r"\[Model Spec\] outside a \[Model\]"),
    ("Vinh            1.9V      1.75V     2.05V\n", "", "[Model Spec]", r"\[Model Spec\] of small_io has no Vinh"),
    (IO_VINL_ROW + "\n", "", "[Model Spec]", r"\[Model Spec\] of small_io has no Vinl"),
    ("Vinh            1.9V      1.75V     2.05V", "Vinh            1.9V      1.75V", "Vinh            1.9V",
     "Vinh needs 3 columns"),
    ("[Model Spec]\n| variable", "[Model Spec]    typ\n| variable", "[Model Spec]",
     r"unexpected text after \[Model Spec\]"),
    (IO_VINL_ROW + "\n", IO_VINL_ROW + "\n\n[Model Spec]    | again\nVinh  2  2  2\nVinl  1  1  1\n", "| again",
     r"\[Model Spec\] appears twice in \[Model\] small_io"),
    ("Vinl = 1.1V", "Vinl = 1.11V", "Vinl = 1.11V", "Vinl = 1.11 differs from the typ column 1.1"),
    ("vinh  =  1.85", "vinh  =  1.84", "vinh  =  1.84", "Vinh = 1.84 differs from the typ column 1.85"),
    ("Vinl = 1.1V", "Vinl 1.1V", "Vinl 1.1V", "Vinl must be written as 'Vinl = value'"),
    ("Vinl = 1.1V", "Vinl = 1.1V\nVINL = 1.1V", "VINL = 1.1V", r"VINL appears twice in \[Model\] small_io"),
    ("Vinl=1250mV", "Vinl=1.25q", "Vinl=1.25q", "unknown unit suffix"),
    ("Vinl=1250mV\n", "", "[Model]         small_in", r"\[Model\] small_in has no Vinl"),
    ("vinh  =  1.85\n", "", "[Model]         small_in", r"\[Model\] small_in has no Vinh"),
    (f"[Model Spec]\nvinh            1.85      1.7       2.0\n{IN_VINL_ROW}\n", "", "[Model]         small_in",
     r"\[Model\] small_in has no \[Model Spec\]"),
    ("Model_type      I/O", "Model_type      3-state", "Vinl = 1.1V", "3-state model small_io cannot have Vinl"),
    (IN_CLAMP, "[Pulldown]      | on an input" + IN_DRIVER_ROWS + IN_CLAMP, "on an input",
     r"Input model small_in cannot have \[Pulldown\]"),
    (IN_CLAMP, "[Pullup]        | on an input" + IN_DRIVER_ROWS + IN_CLAMP, "on an input",
     r"Input model small_in cannot have \[Pullup\]"),
    ("Model_type      Input", "Model_type      Input\nEnable          Active-High", "Active-High",
     "Input model small_in cannot have Enable"),
    (IO_VINL_ROW, "Vinl            1.1V      1.0V      2.05V", "Vinl            1.1V",
     "Vinl of small_io is not below Vinh in the max column"),
]


@pytest.mark.parametrize("old, new, failing, message", RECEIVERS_GARBLED,
                         ids=[f"{index}-{case[3][:28]}" for index, case in enumerate(RECEIVERS_GARBLED)])
def test_receivers_garbled(tmp_path, old, new, failing, message):
    path, text = edited(tmp_path, old, new, "small_receivers.ibs", RECEIVERS)
    with pytest.raises(IbisError, match=rf"^{re.escape(str(path))}:{line_of(text, failing)}: .*{message}"):
        read(path)


@pytest.mark.parametrize("name", ["small_io", "small_in"])
def test_receiver_without_thresholds(tmp_path, name):
    text = RECEIVERS.read_text()
    start = text.index(f"[Model]         {name}")
    end = text.index("[GND Clamp]", start)
    model = re.sub(r"\[Model Spec\]\n(?:.+\n)+\n", "", text[start:end])
    model = re.sub(r"(?im)^vin[lh]\s*=.*\n", "", model)
    path = tmp_path / "small_receivers.ibs"
    path.write_text(text[:start] + model + text[end:])

    with pytest.raises(IbisError, match=rf":{line_of(path.read_text(), f'[Model]         {name}')}: "
                                        rf"\[Model\] {name} has no Vinl"):
        read(path)


@pytest.mark.parametrize("old, new, failing, message", [
    ("Model_type      3-state\n", "Model_type      3-state\nVinl = 1.0V\n", "Vinl = 1.0V",
     "3-state model small_drv cannot have Vinl"),
    ("[Pulldown]\n", "[Model Spec]\nVinh  2  2  2\nVinl  1  1  1\n\n[Pulldown]\n", "[Model Spec]",
     r"3-state model small_drv cannot have \[Model Spec\]"),
])
def test_driver_with_thresholds(tmp_path, old, new, failing, message):
    path, text = edited(tmp_path, old, new)
    with pytest.raises(IbisError, match=rf"^{re.escape(str(path))}:{line_of(text, failing)}: .*{message}"):
        read(path)


@pytest.mark.parametrize("subparameter, gap, passes", [
    ("Vinl = 1.1V", 1.001e-9, False),
    ("Vinl = 1.1V", 0.999e-9, True),
    ("Vinh = 1.9V", -1.001e-9, False),
    ("Vinh = 1.9V", -0.999e-9, True),
])
def test_threshold_typ_tolerance(tmp_path, subparameter, gap, passes):
    label, value = subparameter.split(" = ")
    shifted = f"{label} = {float(value[:-1]) * (1 + gap):.15g}V"
    path, text = edited(tmp_path, subparameter, shifted, "small_receivers.ibs", RECEIVERS)

    if passes:
        model = read(path).models[0]
        assert (model.vinl.typ, model.vinh.typ) == (1.1, 1.9)
    else:
        with pytest.raises(IbisError, match=rf":{line_of(text, shifted)}: {label} = .* differs from the typ column"):
            read(path)


@pytest.mark.parametrize("length, passes", [(120, True), (121, False)])
def test_line_length_limit_names_the_line(tmp_path, length, passes):
    # [IBIS Ver], [File Name], [File Rev], [Source] and [Notes] take lines 1
    # to 5, so the third note is line 8
    ibis = gpio_file()
    ibis.source = "erpadcurves test"
    ibis.notes = ["First note.", "Second note.", "n" * length]
    path = tmp_path / "gpiov2.ibs"
    if passes:
        write(ibis, path)
        assert path.read_text().splitlines()[7] == "n" * length
        assert read(path).notes[2] == "n" * length
    else:
        with pytest.raises(ValueError, match=r"^line 8 of gpiov2\.ibs is longer than 120 characters$"):
            write(ibis, path)
