# ----------------------------------------------------------------------
# test_qa.py    QA rules over parsed IBIS files
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from erpadcurves import ibis, qa

CASES    = Path(__file__).parent / "cases" / "qa"
BASE     = CASES / "base.ibs"
FOLDBACK = CASES / "foldback.ibs"
PENDING  = CASES / "pending"

PULLDOWN = """
-3.6            -50mA     -40mA     -60mA
0               0         0         0
1.0             30mA      24mA      36mA
2.0             30mA      24mA      36mA
{extra}
7.2             40mA      32mA      48mA
"""

CLAMP = """
-3.6            -100mA    -100mA    -100mA
-1.0            -1mA      -1mA      -1mA
0               0         0         0
{extra}
7.2             {last}
"""


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def edited(tmp_path, tables=None, old=None, new=None):
    """The base file with whole tables or one line replaced, written as base.ibs."""
    text = BASE.read_text()
    for keyword, rows in (tables or {}).items():
        head, rest = text.split(f"[{keyword}]\n", 1)
        _, tail = rest.split("\n\n", 1)
        rows = "\n".join(line for line in rows.strip().splitlines() if line.strip())
        text = f"{head}[{keyword}]\n{rows}\n\n{tail}"
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "base.ibs"
    path.write_text(text)
    return path


def pick(results, rule, table, column="typ"):
    found = [result for result in results if (result.rule, result.table, result.column) == (rule, table, column)]
    assert len(found) == 1
    return found[0]


def broken(results, rule=None):
    return {(result.column, result.table, result.rule) for result in qa.findings(results)
            if rule is None or result.rule == rule}


def drivers(down, up):
    """[Pulldown] and [Pullup] of the given strengths in mA at VDDIO/2, one for each column."""
    flat = "".join(f"{value}mA".ljust(10) for value in down)
    back = "".join(f"-{value}mA".ljust(10) for value in up)
    return {
        "Pulldown": f"-3.6 -50mA -50mA -50mA\n0 0 0 0\n1.0 {flat}\n2.0 {flat}\n7.2 50mA 50mA 50mA",
        "Pullup":   f"-3.6 50mA 50mA 50mA\n0 0 0 0\n1.0 {back}\n2.0 {back}\n7.2 -50mA -50mA -50mA",
    }


# ----------------------------------------------------------------------
# Base file
# ----------------------------------------------------------------------

def test_base_passes_every_rule():
    results = qa.check(BASE)
    assert qa.findings(results) == []

    # four tables of four rules and three composites in each column, one
    # order, one check of the V-t data and the settled level of four
    # waveforms in each column
    assert len(results) == 3 * (4 * 4 + 3) + 1 + 1 + 3 * 4
    assert results == qa.check(BASE)
    assert results == sorted(results, key=qa.sort_key)
    assert [result.column for result in results[:19]] == ["typ"] * 19
    assert [result.rule for result in results[-2:]] == ["order", "waveforms"]
    assert {result.corner for result in results if result.column == "max"} == {"c_max"}


def test_file_without_corners(tmp_path):
    path = edited(tmp_path, old="Corners of qa_drv: typ c_typ, min c_min, max c_max\n", new="")
    assert {result.corner for result in qa.check(path)} == {""}


# ----------------------------------------------------------------------
# Monotonic composites
# ----------------------------------------------------------------------

# A dip of 9 uA in typ and of 11 uA in min, where the clamps carry no current
DIPS = {
    "enabled_low": ("Pulldown", PULLDOWN.format(extra="2.5 29.991mA 23.989mA 36.5mA"), (2.0, 2.5)),
    "enabled_high": ("Pullup", """
        -3.6 50mA 40mA 60mA
        0 0 0 0
        1.0 -30mA -24mA -36mA
        2.0 -30mA -24mA -36mA
        2.5 -29.991mA -23.989mA -36.5mA
        7.2 -40mA -32mA -48mA
        """, (3.3 - 2.5, 3.3 - 2.0)),
}


@pytest.mark.parametrize("state", DIPS)
def test_composite_dip(tmp_path, state):
    keyword, rows, place = DIPS[state]
    results = qa.check(edited(tmp_path, {keyword: rows}))

    inside = pick(results, "monotonic", state, "typ")
    assert inside.value == pytest.approx(9e-6, rel=1e-9)
    assert not inside.broken
    assert (inside.low, inside.high) == pytest.approx(place, abs=1e-12)

    past = pick(results, "monotonic", state, "min")
    assert past.broken
    assert past.measured == "11.0 uA"
    assert broken(results) == {("min", state, "monotonic")}


def test_dip_of_exactly_the_noise_passes(tmp_path):
    rows = PULLDOWN.format(extra="2.5 29.99mA 24mA 36.5mA")
    result = pick(qa.check(edited(tmp_path, {"Pulldown": rows})), "monotonic", "enabled_low")
    assert result.measured == "10.0 uA"
    assert not result.broken


def test_folded_pulldown_is_a_monotonic_finding():
    results = qa.check(FOLDBACK)
    assert broken(results) == {(column, "enabled_low", "monotonic") for column in ("typ", "min", "max")} | {
        ("all", "vt", "waveforms")}


def test_folded_pulldown_dip_by_hand():
    result = pick(qa.check(FOLDBACK), "monotonic", "enabled_low", "typ")

    # Composite at -Vcc is the [GND Clamp] alone, between its rows at -3.6 V
    # and -1.0 V. At -1.0 V it is [Pulldown] plus [GND Clamp]. [POWER Clamp]
    # is zero at both, since Vcc - V is above 0.
    at_vcc = -1e-3 + (-0.1e-3 + 1e-3) * (-3.3 + 3.6) / (-1.0 + 3.6)
    at_knee = -30e-3 - 0.1e-3
    assert result.value == pytest.approx(at_vcc - at_knee, rel=1e-9, abs=0)
    assert (result.low, result.high) == (-3.3, -1.0)


def test_largest_dip_is_picked(tmp_path):
    # typ falls 20 uA then 50 uA, min 50 uA then 20 uA
    rows = """
        -3.6 -50mA -40mA -60mA
        0 0 0 0
        1.0 30mA 24mA 36mA
        1.5 29.98mA 23.95mA 36.5mA
        2.0 30.1mA 24.1mA 37mA
        2.5 30.05mA 24.08mA 37.5mA
        7.2 40mA 32mA 48mA
        """
    results = qa.check(edited(tmp_path, {"Pulldown": rows}))
    for column, place in (("typ", (2.0, 2.5)), ("min", (1.0, 1.5))):
        result = pick(results, "monotonic", "enabled_low", column)
        assert result.value == pytest.approx(50e-6, rel=1e-9)
        assert (result.low, result.high) == place


# ----------------------------------------------------------------------
# Current
# ----------------------------------------------------------------------

def test_current_limit(tmp_path):
    rows = """
        -3.6 9.9 10.1 9.9
        -3.0 9.9 10.1 9.9
        -1.0 1mA 1mA 1mA
        0 0 0 0
        7.2 0 0 0
        """
    results = qa.check(edited(tmp_path, {"POWER Clamp": rows}))
    inside = pick(results, "current", "power_clamp", "typ")
    assert inside.value == pytest.approx(9.9) and not inside.broken
    past = pick(results, "current", "power_clamp", "min")
    assert past.broken and past.measured == "10.1 A" and past.limit == "10 A"
    assert broken(results) == {("min", "power_clamp", "current")}


def test_raw_diode_of_kiloamps(tmp_path):
    rows = """
        -1.0 -6.3kA -6.3kA -6.3kA
        -0.9 -133 -133 -133
        -0.8 -2.8 -2.8 -2.8
        -0.7 -58mA -58mA -58mA
        -0.6 -1.2mA -1.2mA -1.2mA
        0 0 0 0
        7.2 0 0 0
        """
    results = qa.check(edited(tmp_path, {"GND Clamp": rows}))
    for column in ("typ", "min", "max"):
        result = pick(results, "current", "gnd_clamp", column)
        assert result.broken and result.measured == "6.30 kA"
        assert result.low == result.high == -1.0


def test_largest_current_is_picked(tmp_path):
    rows = """
        -3.6 0.5 0.5 0.5
        -3.0 2.0 1.0 0.5
        -2.0 1.0 2.0 0.5
        -1.0 1mA 1mA 1mA
        0 0 0 0
        7.2 0 0 0
        """
    results = qa.check(edited(tmp_path, {"POWER Clamp": rows}))
    for column, place in (("typ", -3.0), ("min", -2.0)):
        result = pick(results, "current", "power_clamp", column)
        assert result.value == 2.0
        assert result.low == result.high == place


# ----------------------------------------------------------------------
# Resistance
# ----------------------------------------------------------------------

@pytest.mark.parametrize("sign", ["", "-"])
def test_resistance_limit(tmp_path, sign):
    # 11 mV over 100 mA in typ, over 122.2222 mA in min
    last = f"{sign}100mA {sign}122.2222mA 0"
    rows = CLAMP.format(extra=f"4.0 0 0 0\n4.011 {last}", last=last)
    results = qa.check(edited(tmp_path, {"GND Clamp": rows}))

    inside = pick(results, "resistance", "gnd_clamp", "typ")
    assert inside.value == pytest.approx(0.011 / 0.1, rel=1e-9)
    assert not inside.broken
    assert (inside.low, inside.high) == (4.0, 4.011)

    past = pick(results, "resistance", "gnd_clamp", "min")
    assert past.broken and past.measured == "90.0 mOhm" and past.limit == "0.1 Ohm"
    assert broken(results, "resistance") == {("min", "gnd_clamp", "resistance")}


def test_resistance_of_exactly_the_bound_passes(tmp_path):
    rows = CLAMP.format(extra="4.0 0 0 0\n4.01 100mA 0 0", last="100mA 0 0")
    result = pick(qa.check(edited(tmp_path, {"GND Clamp": rows})), "resistance", "gnd_clamp")
    assert result.measured == "100 mOhm"
    assert not result.broken


def test_flat_table_passes(tmp_path):
    rows = "\n".join(f"{voltage} 1mA 1mA 1mA" for voltage in (-3.6, 0, 7.2))
    result = pick(qa.check(edited(tmp_path, {"GND Clamp": rows})), "resistance", "gnd_clamp")
    assert result.value == float("inf") and not result.broken


def test_least_resistance_is_picked(tmp_path):
    # typ is steeper in the first segment, min in the second
    rows = CLAMP.format(extra="4.0 0 0 0\n4.02 100mA 50mA 0\n5.0 100mA 50mA 0\n5.02 150mA 150mA 0",
                        last="150mA 150mA 0")
    results = qa.check(edited(tmp_path, {"GND Clamp": rows}))
    for column, place in (("typ", (4.0, 4.02)), ("min", (5.0, 5.02))):
        result = pick(results, "resistance", "gnd_clamp", column)
        assert result.value == pytest.approx(0.2, rel=1e-9)
        assert (result.low, result.high) == place


def test_segment_resistance_by_hand(tmp_path):
    rows = CLAMP.format(extra="4.0 0 0 0\n4.013 -0.117 0 0", last="-0.117 0 0")
    result = pick(qa.check(edited(tmp_path, {"GND Clamp": rows})), "resistance", "gnd_clamp")
    assert result.value == pytest.approx((4.013 - 4.0) / 0.117, rel=1e-9, abs=0)


# ----------------------------------------------------------------------
# Range
# ----------------------------------------------------------------------

@pytest.mark.parametrize("first, shortfall, is_broken, measured", [
    ("-3.2991", 0.9e-3, False, "900 uV"),
    ("-3.2989", 1.1e-3, True, "1.10 mV"),
])
def test_range_low(tmp_path, first, shortfall, is_broken, measured):
    path = edited(tmp_path, old="-3.6            -50mA     -40mA     -60mA",
                  new=f"{first}            -50mA     -40mA     -60mA")
    result = pick(qa.check(path), "range_low", "pulldown")
    assert result.value == pytest.approx(shortfall, rel=1e-9)
    assert result.broken == is_broken
    assert result.measured == measured and result.limit == "1 mV"


@pytest.mark.parametrize("last, shortfall, is_broken", [("6.5991", 0.9e-3, False), ("6.5989", 1.1e-3, True)])
def test_range_high(tmp_path, last, shortfall, is_broken):
    path = edited(tmp_path, old="7.2             40mA      32mA      48mA",
                  new=f"{last}             40mA      32mA      48mA")
    result = pick(qa.check(path), "range_high", "pulldown")
    assert result.value == pytest.approx(shortfall, rel=1e-9)
    assert result.broken == is_broken


def test_range_of_a_vcc_referenced_table(tmp_path):
    # Vcc - V from -3.3 V reaches -Vcc at 3.3 V and 3.0 V, not at 3.6 V
    path = edited(tmp_path, old="-3.6            50mA      40mA      60mA",
                  new="-3.3            50mA      40mA      60mA")
    results = qa.check(path)
    assert broken(results, "range_low") == {("max", "pullup", "range_low")}
    assert pick(results, "range_low", "pullup", "max").value == pytest.approx(0.3)
    assert pick(results, "range_low", "pullup", "min").value == pytest.approx(-0.3)
    assert pick(results, "range_low", "pullup", "typ").value == 0.0


# ----------------------------------------------------------------------
# Corner order
# ----------------------------------------------------------------------

@pytest.mark.parametrize("down, up, is_broken, measured", [
    ((30, 24, 36), (30, 24, 36), False, "[Pulldown] min < typ < max, [Pullup] min < typ < max"),
    ((30, 36, 24), (30, 36, 24), False, "[Pulldown] max < typ < min, [Pullup] max < typ < min"),
    ((30, 24, 36), (24, 30, 36), True, "[Pulldown] min < typ < max, [Pullup] typ < min < max"),
    ((30, 24, 36), (30, 30, 36), False, "[Pulldown] min < typ < max, [Pullup] typ = min < max"),
    ((30, 30, 36), (24, 30, 36), False, "[Pulldown] typ = min < max, [Pullup] typ < min < max"),
], ids=["concordant", "reverse", "discordant", "tie_pullup", "tie_pulldown"])
def test_corner_order(tmp_path, down, up, is_broken, measured):
    results = qa.check(edited(tmp_path, drivers(down, up)))
    result = pick(results, "order", "pulldown_pullup", "all")
    assert result.broken == is_broken
    assert result.measured == measured
    assert result.limit == "equal orders"
    assert (result.low, result.high) == (1.5, 1.8)
    assert broken(results, "order") == ({("all", "pulldown_pullup", "order")} if is_broken else set())


@pytest.mark.parametrize("last, judged", [(1.8, True), (1.79, False)])
def test_corner_order_with_vddio_half_on_the_last_row(tmp_path, last, judged):
    # VDDIO/2 of the max column is 1.8 V, and both driver tables end there
    tables = {"Pulldown": f"-3.6 -50mA -50mA -50mA\n0 0 0 0\n1.0 30mA 24mA 36mA\n{last} 31mA 25mA 37mA",
              "Pullup": f"-3.6 50mA 50mA 50mA\n0 0 0 0\n1.0 -30mA -24mA -36mA\n{last} -31mA -25mA -37mA"}
    results = [result for result in qa.check(edited(tmp_path, tables)) if result.rule == "order"]

    if judged:
        assert len(results) == 1 and not results[0].broken
        assert results[0].measured == "[Pulldown] min < typ < max, [Pullup] min < typ < max"
    else:
        assert results == []


@pytest.mark.parametrize("up, value", [((30, 38, 36), 8 / 38), ((30, 31, 24), 7 / 31)])
def test_largest_order_disagreement_is_picked(tmp_path, up, value):
    result = pick(qa.check(edited(tmp_path, drivers((30, 24, 36), up))), "order", "pulldown_pullup", "all")
    assert result.broken
    assert result.value == pytest.approx(value, rel=1e-9)


# ----------------------------------------------------------------------
# Model types and unreadable input
# ----------------------------------------------------------------------

def composites_of(model_type, **tables):
    data = ibis.read(BASE)
    data.models[0].model_type = model_type
    if model_type == "Input":
        data.models[0].ramp, data.models[0].rising, data.models[0].falling = None, [], []
    for name, table in tables.items():
        setattr(data.models[0], name, table)
    return {result.table for result in qa.results(data, "base.ibs") if result.rule == "monotonic"}


def test_composites_by_model_type():
    assert composites_of("I/O") == {"enabled_low", "enabled_high", "three_stated"}
    assert composites_of("I/O_open_drain", pullup=None) == {"enabled_low", "three_stated"}
    assert composites_of("Input", pulldown=None, pullup=None) == {"three_stated"}


def test_missing_clamp_counts_as_zero():
    data = ibis.read(BASE)
    data.models[0].gnd_clamp = data.models[0].power_clamp = None
    results = qa.results(data, "base.ibs")
    assert pick(results, "monotonic", "three_stated").value == 0.0
    assert "gnd_clamp" not in {result.table for result in results}


def test_missing_pulldown_fails(tmp_path):
    text = BASE.read_text()
    start = text.index("[Pulldown]")
    path = tmp_path / "base.ibs"
    path.write_text(text[:start] + text[text.index("[Pullup]"):])
    with pytest.raises(qa.QAError, match=r"base\.ibs.*qa_drv.*\[Pulldown\]"):
        qa.check(path)


@pytest.mark.parametrize("model_type, missing", [("I/O", "pullup"), ("I/O_open_drain", "pulldown")])
def test_missing_driver_fails(model_type, missing):
    data = ibis.read(BASE)
    data.models[0].model_type = model_type
    setattr(data.models[0], missing, None)
    with pytest.raises(qa.QAError, match=r"base\.ibs.*qa_drv"):
        qa.results(data, "base.ibs")


def test_zero_vcc_fails(tmp_path):
    path = edited(tmp_path, old="3.3V      3.0V      3.6V", new="3.3V      0V        3.6V")
    with pytest.raises(qa.QAError, match=r"base\.ibs.*qa_drv.*min"):
        qa.check(path)


def test_garbled_row_fails(tmp_path):
    path = edited(tmp_path, old="1.0             30mA      24mA      36mA", new="1.0             30mA      24mA")
    line = next(number for number, text in enumerate(path.read_text().splitlines(), 1)
                if text == "1.0             30mA      24mA")
    with pytest.raises(ibis.IbisError, match=rf"base\.ibs:{line}: \[Pulldown\] row needs 4 columns"):
        qa.check(path)


# ----------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------

@pytest.mark.parametrize("value, unit, text", [
    (11e-6, "A", "11.0 uA"), (10.1, "A", "10.1 A"), (0.09, "Ohm", "90.0 mOhm"), (1.1e-3, "V", "1.10 mV"),
    (-0.5e-3, "V", "-500 uV"), (999.96e-6, "A", "1.00 mA"), (0.0, "A", "0.00 A"),
])
def test_measured_text(value, unit, text):
    assert qa.measure(value, unit) == text


def test_limit_text():
    assert [qa.limit_text(qa.BOUNDS[rule], qa.UNITS[rule]) for rule in qa.RULES[:7]] == [
        "10 uA", "10 uA", "10 uA", "10 A", "0.1 Ohm", "1 mV", "1 mV"]


def test_key_and_line():
    result = pick(qa.check(FOLDBACK), "monotonic", "enabled_low", "typ")
    assert result.key == "qa:foldback.ibs:qa_drv:typ:enabled_low:monotonic"
    line = result.line()
    for part in ("foldback.ibs", "qa_drv", "typ (c_typ)", "enabled_low", "-3.3 V to -1 V",
                 "measured 29.2 mA", "10 uA", qa.ACTIONS["monotonic"]):
        assert part in line
    assert "\n" not in line


# ----------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------

def foldback_findings():
    """The fold-back file's I-V findings. It carries no V-t data, whose finding is left out."""
    return [finding for finding in qa.findings(qa.check(FOLDBACK)) if finding.rule != "waveforms"]


def test_gate():
    found = foldback_findings()
    unlisted, listed, stale = qa.gate(found, PENDING.read_text(), ["foldback.ibs"])

    assert [finding.column for finding in listed] == ["typ"]
    assert [finding.column for finding in unlisted] == ["min", "max"]
    assert [row.split()[0] for row in stale] == ["qa:foldback.ibs:qa_drv:min:enabled_low:monotonic",
                                                 "qa:foldback.ibs:qa_drv:typ:gnd_clamp:current"]


def test_gate_of_a_listed_line():
    found = foldback_findings()
    text = "\n".join(f"{finding.key} {finding.line()}" for finding in found)
    assert qa.gate(found, text, [FOLDBACK]) == ([], found, [])


def test_gate_ignores_other_files_and_rows():
    found = foldback_findings()
    unlisted, listed, stale = qa.gate(found, PENDING.read_text(), ["base.ibs"])
    assert len(unlisted) == 2 and len(listed) == 1 and stale == []
    assert qa.gate([], "# qa:base.ibs:qa_drv:typ:pulldown:current\n\nplan:qa qa:base.ibs:x\n", ["base.ibs"]) == (
        [], [], [])


# ----------------------------------------------------------------------
# Composite interpolation
# ----------------------------------------------------------------------

def sloped(voltage, typ, low, high):
    return ibis.IVTable(voltage, typ, low, high)


def test_composite_between_rows_of_both_axes():
    # Tables of unequal rows, every column and table different. Vcc of the
    # min column is 3.0 V, so its Vcc-referenced rows land off the pad grid.
    vcc = 3.0
    pulldown = sloped([-3.6, 0.0, 1.0, 7.2], [-5e-3, 0, 20e-3, 31e-3], [-4e-3, 0, 15e-3, 26e-3],
                      [-6e-3, 0, 25e-3, 36e-3])
    gnd = sloped([-3.6, -0.7, 0.0, 7.2], [-0.9, -1e-3, 0, 1e-6], [-0.8, -2e-3, 0, 2e-6], [-1.0, -3e-3, 0, 3e-6])
    power = sloped([-3.6, -0.6, 0.0, 7.2], [-0.7, -4e-3, 0, 4e-6], [-0.6, -5e-3, 0, 5e-6], [-0.75, -6e-3, 0, 6e-6])
    model = ibis.Model("synthetic", "3-state", ibis.Triple(1e-12, 1e-12, 1e-12), ibis.Triple(3.3, vcc, 3.6),
                       ibis.Triple(25, 125, -40), pulldown, pulldown, gnd, power)
    points, total, _ = qa.composite(model, "enabled_low", "min")

    def hand(v):
        # [Pulldown] and [GND Clamp] at v, [POWER Clamp] at Vcc - v, each
        # from its two neighbouring rows of the min column
        def between(x, rows):
            for (x0, y0), (x1, y1) in zip(rows, rows[1:]):
                if x0 <= x <= x1:
                    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
            raise AssertionError(f"{x} V is off the table")
        return (between(v, [(-3.6, -4e-3), (0.0, 0.0), (1.0, 15e-3), (7.2, 26e-3)])
                + between(v, [(-3.6, -0.8), (-0.7, -2e-3), (0.0, 0.0), (7.2, 2e-6)])
                + between(vcc - v, [(-3.6, -0.6), (-0.6, -5e-3), (0.0, 0.0), (7.2, 5e-6)]))

    # 3.6 V is a row of [POWER Clamp] (Vcc - V = -0.6 V) and of no pad
    # table, 1 V a row of [Pulldown] alone, and 6 V is 2Vcc
    for voltage in (1.0, 3.6, 6.0):
        index = int(abs(points - voltage).argmin())
        assert points[index] == pytest.approx(voltage, abs=1e-12)
        assert total[index] == pytest.approx(hand(voltage), rel=1e-12)
    assert points[0] == pytest.approx(-vcc) and points[-1] == pytest.approx(2 * vcc)

    # Off the rows of both axes and in the last interval, the composite is
    # linear between its points, so the union must hold every breakpoint
    for voltage in (0.5, 3.3, 5.9):
        assert voltage not in points
        assert np.interp(voltage, points, total) == pytest.approx(hand(voltage), rel=1e-12)


def test_resistance_span_starts_at_minus_vcc(tmp_path):
    # In typ, -3.6 V to -3.3 V is 75 mOhm, and the 4 A row lies there too.
    # Both are below -Vcc and must not count.
    rows = """
        -3.6 -4.0 -100mA -100mA
        -3.3 -1mA -1mA -1mA
        -1.0 -1mA -1mA -1mA
        0 0 0 0
        7.2 0 0 0
        """
    results = qa.check(edited(tmp_path, {"GND Clamp": rows}))

    resistance = pick(results, "resistance", "gnd_clamp")
    assert (resistance.low, resistance.high) == (-1.0, 0.0)
    assert resistance.value == pytest.approx(1000.0, rel=1e-9)
    assert not resistance.broken

    current = pick(results, "current", "gnd_clamp")
    assert current.value == pytest.approx(1e-3, rel=1e-9)
    assert current.low == current.high == -3.3
    assert broken(results) == set()
