# ----------------------------------------------------------------------
# test_qa_foreign.py    Verdicts on constructs of public IBIS files
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from erpadcurves import cli, qa
from erpadcurves.ibis import IbisError, tolerant

CASES = Path(__file__).parent / "cases" / "ibis" / "foreign"


def report(capsys, name):
    """(exit status, printed report) of the qa command on one case file."""
    status = cli.main(["qa", str(CASES / name)])
    return status, capsys.readouterr().out


def model(name, model_name):
    return next(each for each in tolerant.read(CASES / name).models if each.name == model_name)


def findings(name):
    return [result for result in qa.check_foreign(CASES / name)[0] if result.broken]


# ----------------------------------------------------------------------
# NA in I-V tables
# ----------------------------------------------------------------------

def test_interior_na_of_typ_is_interpolated_and_said(capsys):
    sink = model("na_interior.ibs", "tc_na_sink")
    status, out = report(capsys, "na_interior.ibs")

    np.testing.assert_allclose(sink.pulldown.typ[2:4], [10e-3, 20e-3], rtol=1e-12)
    assert status == 0
    assert ("note: [Pulldown] of tc_na_sink: NA interpolated within its column from the neighbouring rows, "
            "typ at 1, 2 V") in out


def test_na_at_an_end_row_is_refused_naming_the_passage():
    with pytest.raises(IbisError, match=r"na_endpoint\.ibs:33: NA at the first voltage point of the typ column "
                                        r"of \[Pulldown\] \(I/O Buffer Information Specification, Section 6"):
        tolerant.read(CASES / "na_endpoint.ibs")


def test_na_inside_a_min_column_is_interpolated_in_that_column(capsys):
    clamp = model("na_min_column.ibs", "tc_na_min").gnd_clamp
    status, out = report(capsys, "na_min_column.ibs")

    # Rows in rising voltage: -3.6, -2.0, -1.0, 0, 7.2 V
    assert clamp.min[1] == pytest.approx(-0.20 + 0.10 * 1.6 / 2.6, rel=1e-12)
    assert status == 0 and "finding:" not in out
    assert "NA interpolated within its column from the neighbouring rows, min at -2 V" in out


def test_columns_of_na_alone_are_judged_once(capsys):
    status, out = report(capsys, "all_na.ibs")

    assert status == 1
    assert "min and max: judged as typ once, since every I-V table gives them as NA" in out
    assert [(result.column, result.table, result.rule) for result in findings("all_na.ibs")] == [
        ("typ", "gnd_clamp", "range_low")]


# ----------------------------------------------------------------------
# Composites over the union of the tables
# ----------------------------------------------------------------------

def test_split_clamps_are_judged_over_their_union(capsys):
    status, out = report(capsys, "clamp_split.ibs")
    found = {(result.model, result.column, result.rule): result for result in findings("clamp_split.ibs")}

    for column in ("typ", "min", "max"):
        held = found[("tc_split_in", column, "monotonic_held")]
        assert (held.low, held.high) == (1.0, 3.3) and held.value == pytest.approx(20e-3, rel=1e-9)
        assert held.extension == "The fall appears under both extension rules."
    assert [found[("tc_split_in", column, "monotonic_line")].measured for column in ("typ", "min", "max")] == [
        "20.4 mA", "21.4 mA", "19.4 mA"]
    assert not any(name == "tc_split_io" and rule.startswith(("monotonic", "settled")) for name, _, rule in found)
    assert not [line for line in out.splitlines() if "cannot judge" in line and "tc_split_io" in line]
    assert "model tc_split_io (I/O):\n    range_low" in out and "    settled on rising_gnd" in out
    assert status == 2


def test_a_composite_of_one_point_is_not_judged(capsys):
    _, out = report(capsys, "clamp_split.ibs")

    for column in ("typ", "min", "max"):
        assert (f"qa: cannot judge: {CASES / 'clamp_split.ibs'}: tc_split_far: monotonic: three_stated not judged "
                f"in the {column} column, because its tables give 1 point within -Vcc to 2Vcc") in out
    assert not any(result.model == "tc_split_far" and result.rule.startswith("monotonic")
                   for result in qa.check_foreign(CASES / "clamp_split.ibs")[0])


def test_a_fall_that_needs_one_extension_rule_says_which():
    place = ("case.ibs", "case", "typ", "", "three_stated")
    voltage = np.array([0.0, 1.0])
    held, line = (qa.monotonic(voltage, np.array(total), place, rule)
                  for total, rule in (([1e-3, 0.0], "monotonic_held"), ([1e-3, 2e-3], "monotonic_line")))

    assert held.broken and not line.broken


# ----------------------------------------------------------------------
# Range findings graded by their extension rules
# ----------------------------------------------------------------------

def test_range_findings_are_graded_by_the_extension_rules(capsys):
    status, out = report(capsys, "range_grading.ibs")
    lines = [line for line in out.splitlines() if line.startswith(("finding:", "range findings"))]
    split = lines.index("range findings whose two extension rules agree within 10.0 uA, so the simulator's rule "
                        "changes little there: 6")

    assert status == 1 and split == 6
    assert all("tc_grade_leak" in line for line in lines[:split])
    assert all("tc_grade_lean" in line and "0.00 A apart" in line for line in lines[split + 1:])
    assert all("66.0 mA apart" in line for line in lines[:3])
    assert all("gives 52.0 mA and the last row held gives 19.0 mA, 33.0 mA apart" in line for line in lines[3:6])


@pytest.mark.parametrize("spreads, order", [((2e-3, 5e-3), [1, 0]), ((5e-3, 2e-3), [0, 1])])
def test_grading_puts_the_larger_difference_first(spreads, order):
    made = [qa.judged("range_high", ("case.ibs", "case", "typ", "", table), 3.3, 6.6, 3.3, "", spread)
            for table, spread in zip(("gnd_clamp", "power_clamp"), spreads)]
    graded, agreeing = qa.graded(made)

    assert graded == [made[index] for index in order] and agreeing == []


@pytest.mark.parametrize("spread, agrees", [(10e-6, True), (10.001e-6, False), (0.0, True)])
def test_extension_rules_agree_just_inside_the_bound(spread, agrees):
    made = qa.judged("range_high", ("case.ibs", "case", "typ", "", "gnd_clamp"), 3.3, 6.6, 3.3, "", spread)
    graded, agreeing = qa.graded([made])

    assert (agreeing == [made]) == agrees and (graded == [made]) != agrees


# ----------------------------------------------------------------------
# Smaller points
# ----------------------------------------------------------------------

def test_terminator_in_a_submodel_names_it(capsys):
    status, out = report(capsys, "add_submodel.ibs")

    assert status == 2
    assert ("cannot judge: Terminator model tc_sub_term has no clamp table to judge; its tables sit in "
            "[Add Submodel] tc_sub_clamps, which is not judged") in out


def test_negative_zero_prints_as_zero():
    result = qa.judged("range_low", ("case.ibs", "case", "typ", "", "gnd_clamp"), -0.0, -0.0, 0.0)
    assert " at 0 V," in result.line() and "-0" not in result.line()


def test_one_prefix_for_the_figures_of_a_sentence():
    text, spread = qa.extended(np.array([5.0, 6.0]), np.array([0.9e-3, 1.2e-3]), 6.6, "high")

    assert text == ("At 6.6 V a line through the last two rows gives 1.38 mA and the last row held gives 1.20 mA, "
                    "0.18 mA apart.")
    assert spread == pytest.approx(0.18e-3, rel=1e-9)


def test_bracketed_text_lines_of_notes_are_text(capsys):
    data = tolerant.read(CASES / "notes_bracket.ibs")
    status, _ = report(capsys, "notes_bracket.ibs")

    assert status == 0
    assert data.header["Notes"].splitlines() == ["Measured at the pin.", "[1] The clamp tables come from a curve "
                                                 "tracer.", "[2] Vcc is 3.3 V."]
    assert data.header["Disclaimer"] == "[see the datasheet] for the limits of use."


@pytest.mark.parametrize("old, new, message", [
    # A misspelt keyword after [Disclaimer] is read as its text, and the
    # next keyword then fails
    ("[Component]     tc_notes", "[Componnet]     tc_notes", ":20: \\[Manufacturer\\] outside a \\[Component\\]"),
    ("[Pin]           signal_name", "[Pins]          signal_name", ":26: unknown keyword \\[Pins\\]"),
])
def test_an_unknown_keyword_fails(tmp_path, old, new, message):
    path = tmp_path / "notes_bracket.ibs"
    path.write_text((CASES / "notes_bracket.ibs").read_text().replace(old, new))

    with pytest.raises(IbisError, match=message):
        tolerant.read(path)
