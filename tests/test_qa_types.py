# ----------------------------------------------------------------------
# test_qa_types.py    QA rules by model type and rails
# ----------------------------------------------------------------------

import numpy as np
import pytest

from erpadcurves import ibis, qa
from erpadcurves.ibis import IVTable, Model, Triple, tolerant

SPAN  = 3.3     # V between a model's rails in every column
SHORT = {"inside": 0.9e-3, "past": 1.1e-3}

# Types with rails of their own: (type, [Voltage Range], references)
ECL_RAILS = (Triple(0.0, 0.0, 0.0), {"gnd_clamp": Triple(-SPAN, -SPAN, -SPAN)})
PLAIN     = (Triple(SPAN, SPAN, SPAN), {})
KINDS = {
    "Output":          PLAIN,
    "Open_drain":      PLAIN,
    "I/O_open_sink":   PLAIN,
    "Open_source":     PLAIN,
    "Terminator":      PLAIN,
    "3-state_diff":    PLAIN,
    "Output_ECL":      ECL_RAILS,
    "I/O_ECL":         ECL_RAILS,
    "Input_ECL":       ECL_RAILS,
}
NEEDS = {kind: qa.TYPES[kind][0] for kind in KINDS}


def flat(rows=(-SPAN, 0.0, SPAN, 2 * SPAN), current=0.0):
    rows = np.asarray(rows, dtype=float)
    return IVTable(rows, *(np.full(rows.size, current) for _ in range(3)))


def model(kind, **tables):
    voltage_range, references = KINDS.get(kind, PLAIN)
    given = {name: tables.get(name, flat() if name in ("gnd_clamp", "power_clamp") or name in NEEDS.get(kind, ())
                              else None)
             for name in qa.TABLES}
    return Model("case", kind, Triple(1e-12, 1e-12, 1e-12), voltage_range, Triple(25, 25, 25),
                 **given, references=references)


def same(voltage, current):
    voltage, current = np.asarray(voltage, dtype=float), np.asarray(current, dtype=float)
    return IVTable(voltage, current, current, current)


def pick(results, rule, table, column="typ"):
    return next(result for result in results if (result.rule, result.table, result.column) == (rule, table, column))


def judged(case):
    return qa.judge_model(case, "case.ibs", foreign=True).results


# ----------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------

def test_rails_of_a_plain_model_are_its_voltage_range():
    rails = qa.rails(model("Output"), "typ")
    assert rails.units == {name: SPAN for name in qa.TABLES}
    assert rails.references == {"pulldown": (0.0, 1), "pullup": (SPAN, -1), "gnd_clamp": (0.0, 1),
                                "power_clamp": (SPAN, -1)}


def test_references_stand_in_for_the_voltage_range():
    references = {"pullup": Triple(3.0, 2.7, 3.3), "pulldown": Triple(0.5, 0.4, 0.6),
                  "power_clamp": Triple(3.6, 3.2, 4.0), "gnd_clamp": Triple(-0.2, -0.3, -0.1)}
    case = Model("case", "I/O", None, None, None, flat(), flat(), flat(), flat(), references=references)
    rails = qa.rails(case, "min")
    assert rails.units["pullup"] == pytest.approx(2.7 - 0.4)
    assert rails.units["pulldown"] == pytest.approx(2.7 - 0.4)
    assert rails.units["power_clamp"] == pytest.approx(3.2 + 0.3)
    assert rails.references["pulldown"] == (0.4, 1)
    assert (rails.low, rails.high) == (pytest.approx(-0.3), pytest.approx(3.2))


def test_power_clamp_reference_sets_only_its_own_table():
    case = model("Output")
    case.references = {"power_clamp": Triple(3.6, 3.6, 3.6)}
    rails = qa.rails(case, "typ")
    assert rails.units["power_clamp"] == pytest.approx(3.6)
    assert rails.units["pullup"] == pytest.approx(SPAN)


def test_ecl_drivers_are_referenced_to_the_upper_rail():
    rails = qa.rails(model("Output_ECL"), "typ")
    assert rails.references["pulldown"] == (0.0, -1)
    assert rails.references["pullup"] == (0.0, -1)
    assert rails.references["gnd_clamp"] == (-SPAN, 1)
    assert rails.units == {name: pytest.approx(SPAN) for name in qa.TABLES}


def test_ecl_composite_by_hand():
    # Vtable = 0 - Vpad for [Pulldown]: at a pad of -1.0 V the table is read at 1.0 V
    pulldown = same([-SPAN, 0.0, 1.0, 2 * SPAN], [-30e-3, -20e-3, -10e-3, 0.0])
    points, total, _ = qa.composite(model("Output_ECL", pulldown=pulldown), "enabled_low", "typ")
    assert np.interp(-1.0, points, total) == pytest.approx(-10e-3)
    assert np.interp(0.0, points, total) == pytest.approx(-20e-3)


def test_no_supply_between_the_rails_fails():
    case = model("Output_ECL")
    case.references = {}
    with pytest.raises(qa.QAError, match="no positive supply"):
        qa.judge_model(case, "case.ibs", foreign=True)


# ----------------------------------------------------------------------
# Each rule just inside and just past its bound, for every new type
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("side", ("inside", "past"))
def test_range_by_type(kind, side):
    clamp = flat((-SPAN, 0.0, SPAN, 2 * SPAN - SHORT[side]))
    result = pick(judged(model(kind, gnd_clamp=clamp)), "range_high", "gnd_clamp")
    assert result.value == pytest.approx(SHORT[side])
    assert result.broken == (side == "past")


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("side, amps", (("inside", 9.99), ("past", 10.01)))
def test_current_by_type(kind, side, amps):
    clamp = same((-SPAN, 0.0, SPAN, 2 * SPAN), (0.0, 0.0, 0.0, amps))
    result = pick(judged(model(kind, gnd_clamp=clamp)), "current", "gnd_clamp")
    assert result.value == pytest.approx(amps)
    assert result.broken == (side == "past")


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("side, amps", (("inside", 0.999), ("past", 1.001)))
def test_resistance_by_type(kind, side, amps):
    clamp = same((-SPAN, 0.0, 0.1, 2 * SPAN), (0.0, 0.0, amps, amps))
    result = pick(judged(model(kind, gnd_clamp=clamp)), "resistance", "gnd_clamp")
    assert result.value == pytest.approx(0.1 / amps)
    assert result.broken == (side == "past")


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("side, fall", (("inside", 9.9e-6), ("past", 10.1e-6)))
def test_monotonic_by_type(kind, side, fall):
    clamp = same((-SPAN, 0.0, 1.0, 2 * SPAN), (0.0, 0.0, -fall, -fall))
    results = judged(model(kind, gnd_clamp=clamp))
    monotonic = [result for result in results if result.rule == "monotonic" and result.column == "typ"]
    assert {result.table for result in monotonic} == set(qa.TYPES[kind][1])
    for result in monotonic:
        assert result.value == pytest.approx(fall)
        assert result.broken == (side == "past")


def test_driver_range_of_ecl_uses_its_own_rails():
    # The ECL [Pulldown] spans -Vcc to 2Vcc of the 3.3 V between its rails
    pulldown = flat((-SPAN, 0.0, 2 * SPAN - 1.1e-3))
    result = pick(judged(model("Output_ECL", pulldown=pulldown)), "range_high", "pulldown")
    assert result.broken and result.value == pytest.approx(1.1e-3)


# ----------------------------------------------------------------------
# Types, composites and what is passed over
# ----------------------------------------------------------------------

def test_composites_by_type():
    assert set(qa.TYPES["Output"][1]) == {"enabled_low", "enabled_high"}
    assert set(qa.TYPES["Open_drain"][1]) == {"enabled_low", "three_stated"}
    assert set(qa.TYPES["Open_source"][1]) == {"enabled_high", "three_stated"}
    assert set(qa.TYPES["Terminator"][1]) == {"three_stated"}
    assert set(qa.TYPES["I/O_ECL"][1]) == set(qa.COMPOSITES)


def test_ecl_passes_over_the_order_rule():
    judgement = qa.judge_model(model("Output_ECL"), "case.ibs", foreign=True)
    assert not [result for result in judgement.results if result.rule == "order"]
    assert any(line.startswith("order: not judged") for line in judgement.passed_over)


def test_series_and_broken_models_are_passed_over_with_reasons():
    series = Model("series", "Series", None, PLAIN[0], None, None, None, None, None)
    lacking = model("Output")
    lacking.name, lacking.pullup = "lacking", None
    good = model("Terminator")
    data = tolerant.ForeignFile("case.ibs", "5.0", "case.ibs", {}, [], [series, lacking, good], {}, [])
    judgements, passed_over = qa.judge_foreign(data, "case.ibs")
    assert [judgement.model for judgement in judgements] == ["lacking", "case"]
    assert {name: reason for name, _, reason in passed_over}["series"].startswith("series models")
    lacked, judged = judgements
    assert len(lacked.unjudged) == 1 and "no [Pullup]" in lacked.unjudged[0]
    assert {result.table for result in lacked.results} == {"pulldown", "gnd_clamp", "power_clamp"}
    assert {result.rule for result in lacked.results} == {"range_low", "range_high", "current", "resistance"}
    assert judged.unjudged == []


def test_receiver_without_clamps_cannot_be_judged():
    case = model("Input")
    case.gnd_clamp = case.power_clamp = None
    with pytest.raises(qa.QAError, match="no clamp table"):
        qa.judge_model(case, "case.ibs", foreign=True)


def test_unknown_type_fails_the_strict_rules():
    with pytest.raises(qa.QAError, match="unknown type"):
        qa.judge_model(model("nokit_type"), "case.ibs")


def test_released_edges_settle_on_the_clamps():
    # An open-drain pad that lets go rises to the fixture through the clamps
    # alone. 1 mA of [GND Clamp] at 3.3 V settles a 50 Ohm pull to 3.35 V
    # at 3.3 V exactly.
    clamp = same((-SPAN, 0.0, SPAN, 2 * SPAN), (0.0, 0.0, 1e-3, 1e-3))
    rising = ibis.Waveform(50.0, Triple(3.35, 3.35, 3.35), [0.0, 1e-9], [0.0, 3.3], [0.0, 3.3], [0.0, 3.3])
    case = model("Open_drain", gnd_clamp=clamp)
    case.rising = [rising]
    result = pick(judged(case), "settled", "rising_1")
    assert result.low == pytest.approx(3.3)
    assert not result.broken


def test_foreign_coverage_asks_only_for_the_ramp():
    result = pick(judged(model("Output")), "waveforms", "vt", "all")
    assert result.broken and result.measured == "missing [Ramp]"


def test_fixture_with_package_resistance_is_passed_over():
    rising = ibis.Waveform(50.0, Triple(0.0, 0.0, 0.0), [0.0, 1e-9], [0.0, 1.0], [0.0, 1.0], [0.0, 1.0],
                           extras={"R_dut": 0.5})
    case = model("Output")
    case.rising = [rising]
    judgement = qa.judge_model(case, "case.ibs", foreign=True)
    assert not [result for result in judgement.results if result.rule == "settled"]
    assert any("R_dut" in line for line in judgement.unjudged)


def test_fixture_without_package_resistance_is_judged():
    clamp = same((-SPAN, 0.0, SPAN, 2 * SPAN), (0.0, 0.0, 0.0, 0.0))
    rising = ibis.Waveform(50.0, Triple(0.0, 0.0, 0.0), [0.0, 1e-9], [0.0, 0.0], [0.0, 0.0], [0.0, 0.0],
                           extras={"R_dut": 0.0, "C_fixture": 5e-12})
    case = model("Output", gnd_clamp=clamp)
    case.rising = [rising]
    judgement = qa.judge_model(case, "case.ibs", foreign=True)
    assert judgement.unjudged == []
    assert [result.table for result in judgement.results if result.rule == "settled"] == ["rising_gnd"] * 3


def test_open_source_falling_edge_settles_on_the_clamps():
    # An open-source pad that lets go falls to the fixture through the
    # clamps alone: with no clamp current it settles on V_fixture
    rising_out = ibis.Waveform(50.0, Triple(0.5, 0.5, 0.5), [0.0, 1e-9], [3.3, 0.5], [3.3, 0.5], [3.3, 0.5])
    case = model("Open_source")
    case.falling = [rising_out]
    result = pick(judged(case), "settled", "falling_1")
    assert result.low == pytest.approx(0.5)
    assert not result.broken


# ----------------------------------------------------------------------
# Extension rules at a missed bound
# ----------------------------------------------------------------------

def test_extension_rules_by_hand():
    # Rows -1.0 V (-10 mA) and 0 V (0 A). At -3.3 V a line through them
    # gives -33 mA and the held row -10 mA.
    pulldown = same((-1.0, 0.0, SPAN, 2 * SPAN), (-10e-3, 0.0, 0.0, 0.0))
    result = pick(judged(model("Output", pulldown=pulldown)), "range_low", "pulldown")
    assert result.broken
    assert result.extension == ("At -3.3 V a line through the last two rows gives -33.0 mA and the last row "
                                "held gives -10.0 mA, 23.0 mA apart.")
    assert result.extension in result.line()


def test_extension_at_the_high_end_uses_the_last_two_rows():
    # Rows 5.0 V (40 mA) and 6.0 V (50 mA): at 6.6 V the line gives 56 mA
    pulldown = same((-SPAN, 0.0, 5.0, 6.0), (0.0, 0.0, 40e-3, 50e-3))
    result = pick(judged(model("Output", pulldown=pulldown)), "range_high", "pulldown")
    assert "gives 56.0 mA and the last row held gives 50.0 mA, 6.0 mA apart" in result.extension
    assert result.spread == pytest.approx(6e-3, rel=1e-9)


def test_extension_of_a_one_row_table():
    pulldown = same((0.0,), (5e-3,))
    result = pick(judged(model("Output", pulldown=pulldown)), "range_low", "pulldown")
    assert "both extension rules give 5.00 mA" in result.extension


def test_a_table_that_reaches_its_bound_says_nothing_of_extension():
    result = pick(judged(model("Output")), "range_low", "pulldown")
    assert not result.broken
    assert "extension" not in result.line()
