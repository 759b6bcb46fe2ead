# ----------------------------------------------------------------------
# test_qa_vt.py    QA rules over the V-t data of a model
# ----------------------------------------------------------------------

import numpy as np
import pytest

from erpadcurves import ibis, qa

FILE    = "vt.ibs"
VCC     = 3.3
FIXTURE = 50.0
EDGE    = (-4.0, 8.0)      # V, table ends, past -Vcc and 2Vcc of every column
TIME    = (0.0, 1e-9, 2e-9)
RAMP    = ibis.Ramp(*(ibis.Triple(value, value, value) for value in (1.98, 0.4e-9, 1.98, 0.4e-9)))


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def columns(value):
    return value if isinstance(value, tuple) else (value, value, value)


def table(voltage, *currents):
    return ibis.IVTable(voltage, *currents)


def resistor(ohms, sign=1.0):
    """A linear table of ohms in each column, sign -1 for a Vcc-referenced driver."""
    ohms = columns(ohms)
    return table(EDGE, *([sign * voltage / value for voltage in EDGE] for value in ohms))


def zero():
    return table(EDGE, [0, 0], [0, 0], [0, 0])


def waveform(fixture, last, start=0.0, resistance=FIXTURE):
    """Three points a column, ending at last."""
    rows = [[begin, (begin + end) / 2, end] for begin, end in zip(columns(start), columns(last))]
    return ibis.Waveform(resistance, ibis.Triple(*columns(fixture)), TIME, *rows)


def model(pulldown=None, pullup=None, rising=(), falling=(), vcc=VCC, model_type="3-state", ramp=RAMP,
          gnd=None, power=None, name="qa_vt"):
    return ibis.Model(name, model_type, ibis.Triple(1e-12, 1e-12, 1e-12), ibis.Triple(*columns(vcc)),
                      ibis.Triple(25, 125, -40), pulldown or resistor(20.0), pullup or resistor(40.0, -1.0),
                      gnd or zero(), power or zero(), corners=ibis.Triple("c_typ", "c_min", "c_max"),
                      ramp=ramp, rising=list(rising), falling=list(falling))


def check(*models):
    data = ibis.IbisFile(FILE, "0.1", "QA rule test input", [], "sky130_fd_io__top_gpiov2", "test input", "qa",
                         list(models))
    return qa.results(data, FILE)


def pick(results, rule, table, column="typ"):
    found = [result for result in results if (result.rule, result.table, result.column) == (rule, table, column)]
    assert len(found) == 1
    return found[0]


def broken(results, rule):
    return {(result.column, result.table) for result in qa.findings(results) if result.rule == rule}


def divider(vcc, fixture, driver):
    """Pad voltage of a Vcc-referenced resistor into the fixture, by hand."""
    return (vcc * FIXTURE + fixture * driver) / (driver + FIXTURE)


def complete(vcc=VCC, model_type="3-state", **tables):
    """A model with one waveform of each edge into each level, all settled."""
    vcc = columns(vcc)
    high = tuple(divider(value, 0.0, 40.0) for value in vcc)
    low = tuple(value * 20.0 / (20.0 + FIXTURE) for value in vcc)
    rising = [waveform(0.0, high), waveform(vcc, vcc, start=low)]
    falling = [waveform(0.0, 0.0, start=high), waveform(vcc, low, start=vcc)]
    if model_type == "I/O_open_drain":
        rising = [waveform(0.0, 0.0), waveform(vcc, vcc)]
    made = model(rising=rising, falling=falling, vcc=vcc, model_type=model_type, **tables)
    if model_type == "I/O_open_drain":
        made.pullup = None
    return made


# ----------------------------------------------------------------------
# Settled level
# ----------------------------------------------------------------------

def test_dc_level_of_a_divider_by_hand():
    level = VCC * 50 / 90
    result = pick(check(model(rising=[waveform(0.0, level)])), "settled", "rising_gnd")
    assert result.low == result.high == pytest.approx(level, abs=1e-9)
    assert result.value == pytest.approx(0.0, abs=1e-9) and not result.broken

    # fixture current of 36.7 mA, so the 2 % branch
    assert result.bound == pytest.approx(0.02 * level / FIXTURE * FIXTURE, rel=1e-9)


@pytest.mark.parametrize("offset, is_broken, measured", [
    (4.9e-3, False, "4.90 mV"), (-4.9e-3, False, "4.90 mV"), (5.1e-3, True, "5.10 mV"), (-5.1e-3, True, "5.10 mV"),
], ids=["above_inside", "below_inside", "above_past", "below_past"])
def test_pullup_edge_into_vssio(offset, is_broken, measured):
    level = VCC * 50 / 5050
    result = pick(check(model(pullup=resistor(5e3, -1.0), rising=[waveform(0.0, level + offset)])),
                  "settled", "rising_gnd")
    assert result.low == pytest.approx(32.67e-3, abs=0.01e-3)
    assert level / FIXTURE == pytest.approx(0.653e-3, abs=0.001e-3)
    assert result.bound == pytest.approx(100e-6 * FIXTURE, rel=1e-12)
    assert result.value == pytest.approx(abs(offset), rel=1e-9)
    assert result.broken == is_broken
    assert result.measured == measured and result.limit == "5 mV"


@pytest.mark.parametrize("offset, is_broken", [(4.9e-3, False), (-4.9e-3, False), (5.1e-3, True), (-5.1e-3, True)])
def test_strong_falling_edge_into_vssio(offset, is_broken):
    results = check(model(pulldown=resistor(20.0), falling=[waveform(0.0, offset, start=VCC)]))
    result = pick(results, "settled", "falling_gnd")
    assert result.low == pytest.approx(0.0, abs=1e-12)
    assert result.bound == pytest.approx(5e-3, rel=1e-12)
    assert result.broken == is_broken
    assert broken(results, "settled") == ({(column, "falling_gnd") for column in qa.COLUMNS} if is_broken else set())


@pytest.mark.parametrize("offset, is_broken", [(29.7e-3, False), (-29.7e-3, False), (30.3e-3, True), (-30.3e-3, True)])
def test_strong_rising_edge_into_vssio(offset, is_broken):
    # 60 Ohm from 3.3 V into 50 Ohm sits at 1.5 V and 30 mA
    result = pick(check(model(pullup=resistor(60.0, -1.0), rising=[waveform(0.0, 1.5 + offset)])),
                  "settled", "rising_gnd")
    assert result.low == pytest.approx(1.5, abs=1e-12)
    assert result.bound == pytest.approx(0.02 * 30e-3 * FIXTURE, rel=1e-9)
    assert result.limit == "30 mV"
    assert result.broken == is_broken


def test_each_column_takes_its_own_vcc_and_fixture():
    vcc, fixture, pullup = (3.3, 3.0, 3.6), (0.0, 0.2, -0.1), (40.0, 60.0, 30.0)
    levels = tuple(divider(*values) for values in zip(vcc, fixture, pullup))
    results = check(model(pullup=resistor(pullup, -1.0), vcc=vcc, rising=[waveform(fixture, levels)]))
    for column, level in zip(qa.COLUMNS, levels):
        result = pick(results, "settled", "rising_gnd", column)
        assert result.low == pytest.approx(level, abs=1e-9)
        assert not result.broken

    # the min column ending where typ's Vcc and fixture would leave it
    wrong = divider(vcc[0], fixture[0], pullup[1])
    results = check(model(pullup=resistor(pullup, -1.0), vcc=vcc,
                          rising=[waveform(fixture, (levels[0], wrong, levels[2]))]))
    assert broken(results, "settled") == {("min", "rising_gnd")}


def test_last_point_is_judged():
    level = VCC * 50 / 90
    early = ibis.Waveform(FIXTURE, ibis.Triple(0, 0, 0), TIME, *([0.0, 1.0, level],) * 3)
    late = ibis.Waveform(FIXTURE, ibis.Triple(0, 0, 0), TIME, *([level, level, 0.0],) * 3)
    results = check(model(rising=[early, late]))
    assert not pick(results, "settled", "rising_gnd").broken
    assert pick(results, "settled", "rising_2").broken


@pytest.mark.parametrize("offsets", [(4e-3, 6e-3), (6e-3, 4e-3)])
def test_each_waveform_is_judged_on_its_own(offsets):
    level = VCC * 50 / 90
    results = check(model(rising=[waveform(0.0, level + offset) for offset in offsets]))
    first, second = pick(results, "settled", "rising_gnd"), pick(results, "settled", "rising_2")
    assert (first.value, second.value) == pytest.approx(offsets, rel=1e-9)

    # a 36.7 mV bound holds both, a 5 mV bound the lesser alone
    assert not first.broken and not second.broken
    weak = check(model(pullup=resistor(5e3, -1.0),
                       rising=[waveform(0.0, VCC * 50 / 5050 + offset) for offset in offsets]))
    late = "rising_2" if offsets[1] > offsets[0] else "rising_gnd"
    assert broken(weak, "settled") == {(column, late) for column in qa.COLUMNS}


def test_open_drain_rises_on_its_clamps_alone():
    # 1 kOhm [GND Clamp] against 50 Ohm to Vcc, the 20 Ohm pull-down let go
    clamp = resistor(1e3)
    level = VCC * 1e3 / 1050
    made = model(model_type="I/O_open_drain", gnd=clamp, rising=[waveform(VCC, level)])
    made.pullup = None
    result = pick(check(made), "settled", "rising_vcc")
    assert result.low == pytest.approx(level, abs=1e-9)
    assert not result.broken


def test_falling_edge_into_vcc_on_the_pulldown():
    level = VCC * 20 / 70
    result = pick(check(model(falling=[waveform(VCC, level, start=VCC)])), "settled", "falling_vcc")
    assert result.low == pytest.approx(level, abs=1e-9)
    assert result.bound == pytest.approx(0.02 * (VCC - level), rel=1e-9)


# ----------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------

def between(x, voltage, current):
    for x0, x1, y0, y1 in zip(voltage, voltage[1:], current, current[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise AssertionError(f"{x} V is off the table")


# Every column and table differs. [POWER Clamp] has a row at 2.7 V, which
# lands inside the pull-down's first segment at Vcc - 2.7 V.
PULLDOWN = table([-4.0, 0.0, 1.0, 8.0], [-15e-3, 0, 60e-3, 80e-3], [-12e-3, 0, 45e-3, 62e-3],
                 [-18e-3, 0, 75e-3, 97e-3])
GND      = table([-4.0, -0.7, 0.0, 8.0], [-0.9, -1e-3, 0, 1e-6], [-0.8, -2e-3, 0, 2e-6], [-1.0, -3e-3, 0, 3e-6])
POWER    = table([-4.0, -0.6, 0.0, 2.7, 8.0], [0.2, 5e-3, 0, -2e-6, -4e-6], [0.15, 4e-3, 0, -3e-6, -5e-6],
                 [0.25, 6e-3, 0, -1e-6, -6e-6])
UNEQUAL  = (3.3, 3.0, 3.6)


def hand_level(column, vcc, fixture):
    """Falling edge into 50 Ohm, by bisection on the tables' own rows."""
    def difference(pad):
        return (between(pad, PULLDOWN.voltage, getattr(PULLDOWN, column))
                + between(pad, GND.voltage, getattr(GND, column))
                + between(vcc - pad, POWER.voltage, getattr(POWER, column))
                - (fixture - pad) / FIXTURE)
    low, high = -vcc, 2 * vcc
    assert difference(low) < 0 < difference(high)
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if difference(middle) < 0 else (low, middle)
    return (low + high) / 2


def rows(vcc):
    return sorted(set(PULLDOWN.voltage) | set(GND.voltage) | {vcc - voltage for voltage in POWER.voltage}
                  | {-vcc, 2 * vcc})


@pytest.mark.parametrize("fixture", [UNEQUAL, (9.0, 8.5, 10.0)], ids=["between_axes", "last_interval"])
def test_dc_level_between_rows(fixture):
    levels = tuple(hand_level(column, vcc, value) for column, vcc, value in zip(qa.COLUMNS, UNEQUAL, fixture))
    made = model(pulldown=PULLDOWN, gnd=GND, power=POWER, vcc=UNEQUAL, falling=[waveform(fixture, levels)])
    results = check(made)
    table_name = "falling_vcc" if fixture == UNEQUAL else "falling_1"
    for column, vcc, level in zip(qa.COLUMNS, UNEQUAL, levels):
        points = [point for point in rows(vcc) if -vcc <= point <= 2 * vcc]
        assert min(abs(np.subtract(points, level))) > 0.05
        below = max(point for point in points if point < level)
        above = min(point for point in points if point > level)
        if fixture == UNEQUAL:
            # one end of the segment is a pad row, the other a Vcc - V row
            pad_rows = set(PULLDOWN.voltage) | set(GND.voltage)
            assert (below in pad_rows) != (above in pad_rows)
        else:
            assert above == 2 * vcc
        result = pick(results, "settled", table_name, column)
        assert result.low == pytest.approx(level, abs=1e-9)
        assert not result.broken


# ----------------------------------------------------------------------
# Waveform coverage
# ----------------------------------------------------------------------

@pytest.mark.parametrize("model_type", ["3-state", "I/O", "I/O_open_drain"])
def test_complete_model_passes(model_type):
    results = check(complete(model_type=model_type))
    result = pick(results, "waveforms", "vt", "all")
    assert result.value == 0 and not result.broken and result.measured == "none missing"
    assert qa.findings(results) == []
    assert {result.table for result in results if result.rule == "settled"} == set(qa.VT_TABLES)


@pytest.mark.parametrize("edge, level, measured", [
    ("rising", 0, "missing rising into 0 V"), ("rising", 1, "missing rising into Vcc"),
    ("falling", 0, "missing falling into 0 V"), ("falling", 1, "missing falling into Vcc"),
])
def test_missing_waveform(edge, level, measured):
    made = complete()
    del getattr(made, edge)[level]
    result = pick(check(made), "waveforms", "vt", "all")
    assert result.broken and result.value == 1
    assert result.measured == measured


def test_missing_ramp():
    made = complete()
    made.ramp = None
    result = pick(check(made), "waveforms", "vt", "all")
    assert result.broken and result.value == 1 and result.measured == "missing [Ramp]"


def test_missing_everything_but_one_waveform():
    made = model(ramp=None, rising=[waveform(0.0, VCC * 50 / 90)])
    result = pick(check(made), "waveforms", "vt", "all")
    assert result.value == 4
    assert result.measured == "missing [Ramp], rising into Vcc, falling into 0 V, falling into Vcc"


def test_vcc_fixture_of_each_column():
    vcc = (3.3, 3.0, 3.6)
    made = complete(vcc=vcc)
    made.rising[1] = waveform(vcc, vcc)
    made.falling[1] = waveform(3.3, 3.3 * 20 / 70)
    result = pick(check(made), "waveforms", "vt", "all")
    assert result.value == 1
    assert result.measured == "missing falling into Vcc (min, max)"


def test_input_model_needs_no_waveforms():
    receiver = model(name="qa_in", model_type="Input", ramp=None)
    receiver.pulldown = receiver.pullup = None
    results = check(complete(), receiver)
    assert {result.model for result in results if result.rule == "waveforms"} == {"qa_vt"}
    assert qa.findings(results) == []


def test_file_without_vt_data_is_a_finding():
    results = check(model(ramp=None))
    found = [result for result in qa.findings(results) if result.rule == "waveforms"]
    assert len(found) == 1 and "[Ramp]" in found[0].measured


def test_second_waveform_into_a_level_is_numbered():
    made = complete()
    made.falling.insert(0, waveform(0.0, 0.0, start=VCC, resistance=100.0))
    made.falling.append(waveform(1.0, 1.0 * 20 / 70, start=VCC))
    tables = [result.table for result in check(made) if result.rule == "settled" and result.column == "typ"]
    assert tables == ["rising_gnd", "rising_vcc", "falling_gnd", "falling_vcc", "falling_2", "falling_4"]


# ----------------------------------------------------------------------
# Keys and text
# ----------------------------------------------------------------------

def test_key_and_line():
    level = VCC * 50 / 5050
    results = check(model(pullup=resistor(5e3, -1.0), rising=[waveform(0.0, level + 6.1e-3)]))
    result = pick(results, "settled", "rising_gnd")
    assert result.key == "qa:vt.ibs:qa_vt:typ:rising_gnd:settled"
    assert result.measured == "6.10 mV"
    line = result.line()
    for part in ("vt.ibs", "qa_vt", "typ (c_typ)", "rising_gnd", "at 0.03267 V", "measured 6.10 mV", "bound 5 mV",
                 qa.ACTIONS["settled"]):
        assert part in line

    coverage = pick(results, "waveforms", "vt", "all")
    assert coverage.key == "qa:vt.ibs:qa_vt:all:vt:waveforms"
    assert qa.ACTIONS["waveforms"] in coverage.line()
    assert results == sorted(results, key=qa.sort_key) and results[-1] is coverage


def test_gate_of_vt_findings():
    made = complete()
    made.ramp = None
    made.falling[0] = waveform(0.0, 8e-3, start=VCC)
    found = qa.findings(check(made))
    assert {(finding.rule, finding.column) for finding in found} == {
        ("settled", "typ"), ("settled", "min"), ("settled", "max"), ("waveforms", "all")}
    text = "\n".join(f"{finding.key} {finding.line()}" for finding in found)
    assert qa.gate(found, text, [FILE]) == ([], found, [])


# ----------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("edge, fixture, table_name", [("rising", 20.0, "rising_1"), ("falling", -20.0, "falling_1")],
                         ids=["above_2vcc", "below_minus_vcc"])
def test_no_root_in_the_span_fails(edge, fixture, table_name):
    # 40 Ohm from 3.3 V against 50 Ohm to 20 V meets at 10.7 V, past 2Vcc,
    # and 20 Ohm to ground against 50 Ohm to -20 V at -5.7 V, short of -Vcc
    with pytest.raises(qa.QAError, match=rf"vt\.ibs: model qa_vt waveform {table_name} \(typ\).*no load"):
        check(model(**{edge: [waveform(fixture, 0.0)]}))


def test_tables_without_a_common_span_are_extended_over_their_union():
    # The clamp starts at 6 V, so both extension rules carry its zero
    # current down to the level, and the level is the drivers' alone
    made = model(rising=[waveform(0.0, 1.8)], gnd=table([6.0, 8.0], [0, 0], [0, 0], [0, 0]))
    result = pick(check(made), "settled", "rising_gnd")
    assert not result.broken and result.low == pytest.approx(1.8 + 0.0333333, abs=1e-4)
    assert result.extension == "A table stops short, and either extension rule gives this level."


def test_composite_of_tables_past_the_span_fails():
    # Vcc - V of -8 V to -7 V puts the Vcc-referenced tables past 2Vcc as well
    made = model(rising=[waveform(0.0, 1.8)], pulldown=table([7.0, 8.0], [0, 0], [0, 0], [0, 0]),
                 pullup=table([-8.0, -7.0], [0, 0], [0, 0], [0, 0]), gnd=table([7.0, 8.0], [0, 0], [0, 0], [0, 0]),
                 power=table([-8.0, -7.0], [0, 0], [0, 0], [0, 0]))
    with pytest.raises(qa.QAError, match=r"vt\.ibs: model qa_vt waveform rising_gnd.*give 0 point"):
        check(made)


@pytest.mark.parametrize("garbled, message", [
    (dict(resistance=0.0), "R_fixture"),
    (dict(resistance=float("nan")), "R_fixture"),
    (dict(fixture=(0.0, float("nan"), 0.0)), "V_fixture"),
    (dict(last=(1.8, 1.8, float("nan"))), "no last point"),
])
def test_garbled_waveform_fails(garbled, message):
    arguments = {"fixture": 0.0, "last": 1.8} | garbled
    with pytest.raises(qa.QAError, match=rf"vt\.ibs: model qa_vt waveform rising_\w+ .*{message}"):
        check(model(rising=[waveform(**arguments)]))


def test_empty_column_fails():
    empty = ibis.Waveform(FIXTURE, ibis.Triple(0, 0, 0), [], [], [], [])
    with pytest.raises(qa.QAError, match="no last point"):
        check(model(rising=[empty]))


def test_input_model_with_waveforms_fails():
    receiver = model(model_type="Input", rising=[waveform(0.0, 0.0)])
    receiver.pulldown = receiver.pullup = None
    with pytest.raises(qa.QAError, match=r"vt\.ibs: Input model qa_vt"):
        check(receiver)
