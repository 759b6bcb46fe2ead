# ----------------------------------------------------------------------
# test_ibis_tolerant.py    Tolerant reading of IBIS files from elsewhere
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from erpadcurves import cli, ibis, qa
from erpadcurves.ibis import IbisError, Triple, tolerant

CASES    = Path(__file__).parent / "cases" / "ibis" / "foreign"
FINDINGS = Path(__file__).parent / "cases" / "qa" / "foreign" / "multi_findings.ibs"


def read(name):
    return tolerant.read(CASES / name)


def model(data, name):
    return next(each for each in data.models if each.name == name)


def at(table, voltage, column="typ"):
    return float(np.interp(voltage, table.voltage, getattr(table, column)))


def triple(values):
    return pytest.approx(Triple(*values).__dict__)


def same(found, values):
    return found.__dict__ == triple(values)


# ----------------------------------------------------------------------
# One case a construct
# ----------------------------------------------------------------------

def test_header_keywords_and_comment_char():
    data = read("header_keywords.ibs")
    assert data.header["Date"] == "no date, test input"
    assert data.header["Source"] == "IBIS specification text"
    assert data.header["Notes"].splitlines() == ["Line one of the notes.", "Line two | keeps its bar.",
                                                 "Line three of the notes."]
    assert data.header["Disclaimer"] and data.header["Copyright"]
    component = data.components[0]
    assert component.manufacturer == "test input"
    assert same(component.package["R_pkg"], (0.2, 0.1, 0.3))
    assert at(model(data, "tc_buffer").pulldown, 1.0) == pytest.approx(20e-3)


def test_components_packages_and_pins():
    data = read("components.ibs")
    alpha, beta = data.components
    assert (alpha.name, beta.name) == ("tc_alpha", "tc_beta")
    assert same(alpha.package["L_pkg"], (2.0e-9, 1.5e-9, 2.5e-9))
    assert same(beta.package["C_pkg"], (1.0e-12, 1.0e-12, 1.0e-12))
    pins = {pin.name: pin for pin in alpha.pins}
    assert [pins[name].model for name in "123456"] == ["POWER", "GND", "sel_out", "sel_out", "sel_in", "NC"]
    assert (pins["3"].r_pin, pins["3"].l_pin, pins["3"].c_pin) == pytest.approx((0.25, 2.2e-9, 0.55e-12))
    assert (pins["4"].r_pin, pins["4"].l_pin, pins["4"].c_pin) == pytest.approx((0.2, 2.0e-9, 0.5e-12))
    assert pins["5"].l_pin == pytest.approx(2.0e-9)
    assert {pin.name: pin.c_pin for pin in beta.pins}["3"] == pytest.approx(1.0e-12)
    assert [entry[0] for entry in alpha.selectors["sel_out"]] == ["tc_out_fast", "tc_out_slow"]
    assert [entry[0] for entry in alpha.selectors["sel_in"]] == ["tc_in_low", "tc_in_high"]
    assert beta.selectors == {}
    assert [each.model_type for each in data.models] == ["Output", "Output", "Input", "Input"]


@pytest.mark.parametrize("version, component, drawn, voltage, current", [
    ("1.1", "tc_v11", "tc_v11_drv", 1.0, 20e-3),
    ("2.1", "tc_v21", "tc_v21_drv", 1.0, 30e-3),
    ("3.2", "tc_v32", "tc_v32_io", 1.0, 25e-3),
    ("4.2", "tc_v42", "tc_v42_three_state_driver_long", 1.0, 30e-3),
    ("5.1", "tc_v51", "tc_v51_drv", 0.5, 20e-3),
    ("6.0", "tc_v60", "tc_v60_drv", 0.4, 20e-3),
    ("7.1", "tc_v71", "tc_v71_drv", 0.9, 40e-3),
])
def test_versions(version, component, drawn, voltage, current):
    data = read(f"ver{version.replace('.', '_')}.ibs")
    assert data.version == version
    assert data.components[0].name == component
    assert at(model(data, drawn).pulldown, voltage) == pytest.approx(current)


def test_version_details():
    old = model(read("ver1_1.ibs"), "tc_v11_drv")
    assert old.temperature_range is None and old.ramp.r_load == 50.0
    assert same(old.c_comp, (5e-12, 4e-12, 6e-12))
    assert (old.ramp.rising_dv.typ, old.ramp.rising_dt.typ) == pytest.approx((2.0, 1e-9))

    femto = model(read("ver2_1.ibs"), "tc_v21_drv")
    assert same(femto.c_comp, (800e-15, 700e-15, 900e-15))
    assert femto.subparameters["Cref"] == pytest.approx(50e-12)

    located = read("ver3_2.ibs").components[0]
    assert located.locations == {"Si_location": "Pin", "Timing_location": "Die"}

    split = model(read("ver4_2.ibs"), "tc_v42_three_state_driver_long")
    assert same(split.c_comp, (1.0e-12, 0.8e-12, 1.2e-12))

    sevens = read("ver7_1.ibs").components[0]
    pin = {pin.name: pin for pin in sevens.pins}["3"]
    assert (pin.model, pin.r_pin, pin.l_pin, pin.c_pin) == ("sel_v71", pytest.approx(0.3), pytest.approx(3e-9),
                                                            pytest.approx(0.7e-12))


def test_keywords_in_other_cases_and_with_underscores():
    drawn = model(read("ver6_0.ibs"), "tc_v60_drv")
    assert at(drawn.pullup, 0.4) == pytest.approx(-20e-3)
    assert same(drawn.voltage_range, (1.2, 1.1, 1.3))


def test_every_model_type():
    data = read("model_types.ibs")
    assert [each.model_type for each in data.models] == list(tolerant.MODEL_TYPES)
    terminator = model(data, "tc_terminator")
    assert terminator.gnd_clamp is not None and terminator.pulldown is None
    assert at(model(data, "tc_output").pulldown, 6.6) == pytest.approx(50e-3)
    assert at(model(data, "tc_output_ecl").pulldown, 6.6) == pytest.approx(-200e-3)
    assert same(model(data, "tc_input_ecl").vinl, (1.5, 1.5, 1.5))
    assert same(model(data, "tc_series").voltage_range, (3.3, 3.3, 3.3))


def test_subparameters():
    data = read("subparameters.ibs")
    driver = model(data, "tc_sub_drv")
    assert driver.subparameters["Polarity"] == "Inverting" and driver.enable == "Active-Low"
    assert driver.subparameters["Vmeas"] == pytest.approx(1.65)
    assert driver.subparameters["Rref"] == pytest.approx(50.0)
    assert driver.subparameters["Rref_diff"] == pytest.approx(100.0)
    assert driver.subparameters["Cref_diff"] == pytest.approx(2e-12)
    assert same(driver.c_comp, (1.6e-12, 1.3e-12, 1.9e-12))
    spec = driver.subparameters["Model Spec"]
    assert same(spec["Vmeas_rising"], (1.6, 1.5, 1.7))
    assert same(spec["Vref_falling"], (3.3, 3.0, 3.6))
    assert same(spec["Cref_rising"], (10e-12, 10e-12, 10e-12))

    receiver = model(data, "tc_sub_io")
    assert same(receiver.vinh, (2.0, 2.0, 2.0))
    assert same(receiver.subparameters["Model Spec"]["Vinl"], (0.8, 0.7, 0.9))


def test_na_takes_typ():
    drawn = model(read("na.ibs"), "tc_na_drv")
    assert same(drawn.c_comp, (1e-12, 1e-12, 1e-12))
    assert same(drawn.temperature_range, (50, 50, 50))
    assert same(drawn.voltage_range, (3.3, 3.3, 3.3))
    assert same(drawn.ramp.rising_dt, (0.5e-9, 0.5e-9, 0.5e-9))
    assert same(drawn.ramp.falling_dv, (1.0, 1.0, 1.0))
    np.testing.assert_allclose(drawn.pulldown.min, drawn.pulldown.typ)
    np.testing.assert_allclose(drawn.pullup.max, drawn.pullup.typ)
    np.testing.assert_allclose(drawn.pulldown.max, [-48e-3, 0, 20e-3, 66e-3, 70e-3])


def test_unit_letters_after_the_scale():
    data = read("units.ibs")
    drawn = model(data, "tc_units_drv")
    assert same(data.components[0].package["R_pkg"], (0.5, 0.4, 0.6))
    assert same(drawn.c_comp, (2.0e-12, 1.8e-12, 2.2e-12))
    assert same(drawn.voltage_range, (3.3, 3.0, 3.6))
    assert at(drawn.pulldown, 0.1) == pytest.approx(1e-3)
    assert at(drawn.gnd_clamp, -5.0) == pytest.approx(-2.0)
    assert drawn.ramp.rising_dt.typ == pytest.approx(1.5e-9)
    assert drawn.ramp.r_load == pytest.approx(50.0)


@pytest.mark.parametrize("text, value", [
    ("1.5nS", 1.5e-9), ("2.0pf", 2.0e-12), ("50ohms", 50.0), ("3.3v", 3.3), ("10mA", 10e-3), ("0.5Ohm", 0.5),
    ("1e-3", 1e-3), ("5V", 5.0), ("2A", 2.0), ("1.5F", 1.5), ("1Meg", 1e6), ("-.5m", -0.5e-3), ("NA", None),
])
def test_value(text, value):
    assert tolerant.value(text) == (value if value is None else pytest.approx(value))


def test_version_1_1_has_no_tera_giga_or_femto():
    assert tolerant.value("5f", "1.1") == pytest.approx(5.0)
    assert tolerant.value("5T", "1.1") == pytest.approx(5.0)
    assert tolerant.value("5p", "1.1") == pytest.approx(5e-12)
    assert tolerant.value("5f", "2.1") == pytest.approx(5e-15)


@pytest.mark.parametrize("text", ["1x5", "m5", "", "1.2.3", "5m3", "1e999"])
def test_value_that_is_no_number(text):
    with pytest.raises(ValueError):
        tolerant.value(text)


def test_references_in_place_of_the_voltage_range():
    data = read("references.ibs")
    everything = model(data, "tc_ref_all")
    assert everything.voltage_range is None
    assert same(everything.references["pullup"], (2.5, 2.3, 2.7))
    assert same(everything.references["power_clamp"], (3.3, 3.0, 3.6))
    assert at(everything.pullup, 1.0) == pytest.approx(-25e-3)
    assert qa.rails(everything, "min").units["pullup"] == pytest.approx(2.3)

    mixed = model(data, "tc_ref_mixed")
    assert same(mixed.voltage_range, (1.8, 1.7, 1.9))
    assert qa.rails(mixed, "max").units == {"pulldown": pytest.approx(1.9), "pullup": pytest.approx(1.9),
                                            "gnd_clamp": pytest.approx(3.6), "power_clamp": pytest.approx(3.6)}
    assert at(mixed.power_clamp, -1.0) == pytest.approx(20e-3)


def test_optional_keywords_left_out():
    data = read("optional.ibs")
    driver, receiver = model(data, "tc_opt_drv"), model(data, "tc_opt_in")
    assert driver.temperature_range is None and receiver.temperature_range is None
    assert same(receiver.vinl, (0.7, 0.7, 0.7)) and same(receiver.vinh, (1.7, 1.7, 1.7))
    assert "Model Spec" not in receiver.subparameters


def test_waveform_fixtures():
    drawn = model(read("fixtures.ibs"), "tc_fix_drv")
    first, second = drawn.rising
    assert first.r_fixture == 50.0 and same(first.v_fixture, (0, 0, 0))
    assert first.extras == pytest.approx({"C_fixture": 5e-12, "L_fixture": 2e-9, "R_dut": 0.1, "L_dut": 1e-9,
                                          "C_dut": 0.5e-12})
    assert (first.time[-1], first.typ[-1], first.min[-1], first.max[-1]) == pytest.approx((1e-9, 1.1, 1.0, 1.2))
    assert same(drawn.falling[0].v_fixture, (3.3, 3.0, 3.6))
    assert same(second.v_fixture, (3.3, 3.3, 3.3)) and second.extras == {}


def test_skipped_blocks_join_no_model():
    data = read("skipped_blocks.ibs")
    rows = {each.name: {table: len(getattr(each, table).voltage) for table in qa.TABLES
                        if getattr(each, table) is not None} for each in data.models}
    assert rows == {
        "tc_skip_drv":   {"pulldown": 3, "pullup": 3, "gnd_clamp": 3, "power_clamp": 3},
        "tc_skip_boost": {"pullup": 3},
        "tc_skip_rx":    {"gnd_clamp": 3, "power_clamp": 3},
        "tc_skip_term":  {"gnd_clamp": 3, "power_clamp": 3},
        "tc_skip_ser":   {},
        "tc_skip_sw":    {},
    }
    driver = model(data, "tc_skip_drv")
    assert [len(each.time) for each in driver.rising + driver.falling] == [3, 3]
    assert at(driver.pulldown, 1.0) == pytest.approx(40e-3)
    assert data.components[0].manufacturer == "test input"
    titles = {block.title for block in data.skipped}
    for title in ("Diff Pin", "Series Pin Mapping", "Series Switch Groups", "Submodel", "Add Submodel",
                  "External Model", "Algorithmic Model", "Define Package Model", "Package Model", "Pin Mapping",
                  "ISSO PU", "ISSO PD", "Composite Current", "Receiver Thresholds", "R Series", "Series Current",
                  "Series MOSFET", "On", "Off", "Test Data", "Test Load", "Driver Schedule"):
        assert title in titles, title
    assert all(block.reason for block in data.skipped)


# ----------------------------------------------------------------------
# What must still fail
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, line, message", [
    ("garbled_row.ibs", 63, "row needs 4 columns"),
    ("not_ibis.ibs", 33, "unexpected line"),
])
def test_a_line_that_is_not_ibis_fails_with_its_number(name, line, message):
    with pytest.raises(IbisError, match=rf"{name}:{line}: .*{message}"):
        read(name)


@pytest.mark.parametrize("edit, message", [
    (("[Pulldown]", "[Pull down table]"), "unknown keyword"),
    (("Model_type      Output", "Model_type      Outputs"), "not a type of the specification"),
    (("[IBIS Ver]      3.2", "[IBIS Ver]      3.3"), "not a version of the specification"),
    (("C_comp          1.0pF", "C_comp          NA"), "NA is not allowed"),
    (("[Define Package Model]", "[Define Package Model]"), None),
])
def test_garbled_constructs_fail(tmp_path, edit, message):
    source = "skipped_blocks.ibs" if edit[0].startswith("[Define") else "header_keywords.ibs"
    text = (CASES / source).read_text()
    if edit[0].startswith("[Define"):
        # an open paired block must find its end
        text = text.replace("[End Package Model]", "| end removed")
        message = r"\[Define Package Model\] has no \[End Package Model\]"
    else:
        assert "\n" + edit[0] in text
        text = text.replace("\n" + edit[0], "\n" + edit[1], 1)
    path = tmp_path / source
    path.write_text(text)
    with pytest.raises(IbisError, match=message):
        tolerant.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(IbisError, match=":0: cannot read"):
        tolerant.read(tmp_path / "absent.ibs")


def test_a_model_without_rails_fails(tmp_path):
    text = (CASES / "header_keywords.ibs").read_text().replace("[Voltage Range] 3.3       3.0       3.6\n", "")
    path = tmp_path / "header_keywords.ibs"
    path.write_text(text)
    with pytest.raises(IbisError, match="has no \\[Voltage Range\\]"):
        tolerant.read(path)


def test_decreasing_table_is_reversed_and_a_folded_one_fails(tmp_path):
    text = (CASES / "header_keywords.ibs").read_text()
    rows = "-1.0            -20mA     -15mA     -25mA\n0               0         0         0\n" \
           "1.0             20mA      15mA      25mA\n"
    assert rows in text
    reversed_rows = "".join(reversed(rows.splitlines(keepends=True)))
    path = tmp_path / "header_keywords.ibs"
    path.write_text(text.replace(rows, reversed_rows, 1))
    drawn = tolerant.read(path).models[0]
    np.testing.assert_allclose(drawn.pulldown.voltage, [-1.0, 0.0, 1.0])
    assert at(drawn.pulldown, 1.0) == pytest.approx(20e-3)

    folded = rows.replace("1.0             20mA", "-0.5            20mA")
    path.write_text(text.replace(rows, folded, 1))
    with pytest.raises(IbisError, match="does not increase"):
        tolerant.read(path)


def test_strict_reading_still_refuses_a_file_from_elsewhere():
    with pytest.raises(IbisError):
        ibis.read(CASES / "multi.ibs")


# ----------------------------------------------------------------------
# The qa command on files from elsewhere
# ----------------------------------------------------------------------

# Exit of the qa command on each case: 0 no finding, 1 a finding, 2 a file or
# part of one that cannot be read or judged
EXITS = {"multi.ibs": 0, "garbled_row.ibs": 2, "not_ibis.ibs": 2, "fixtures.ibs": 2, "model_types.ibs": 2,
         "na_endpoint.ibs": 2, "na_interior.ibs": 0, "clamp_split.ibs": 2, "na_min_column.ibs": 0,
         "add_submodel.ibs": 2, "notes_bracket.ibs": 0}
UNREADABLE = ("garbled_row.ibs", "not_ibis.ibs", "na_endpoint.ibs")


def test_every_case_reads_or_names_its_line(capsys):
    for path in sorted(CASES.glob("*.ibs")):
        status = cli.main(["qa", str(path)])
        out = capsys.readouterr().out
        assert status == EXITS.get(path.name, 1), out
        if path.name in UNREADABLE:
            assert f"{path.name}:" in out and "unreadable" in out
        else:
            assert f"{path.name}: IBIS " in out


def test_models_that_cannot_be_judged_fail_the_check(capsys):
    assert cli.main(["qa", str(CASES / "model_types.ibs")]) == 2
    out = capsys.readouterr().out
    for name in ("tc_input_diff", "tc_output_diff", "tc_io_diff", "tc_3state_diff"):
        assert f"qa: cannot judge: {CASES / 'model_types.ibs'}: {name}:" in out
    assert "model tc_series (Series) not judged" in out


def test_clean_multi_component_file_has_no_finding(capsys):
    assert cli.main(["qa", str(CASES / "multi.ibs")]) == 0
    out = capsys.readouterr().out
    for line in ("component tc_multi_a", "component tc_multi_b", "Output: tc_multi_out", "Open_drain: tc_multi_od",
                 "Terminator: tc_multi_term", "Output_ECL: tc_multi_ecl"):
        assert line in out
    assert "finding:" not in out


def test_findings_by_type(capsys):
    assert cli.main(["qa", str(FINDINGS)]) == 1
    out = capsys.readouterr().out
    found = {(result.model, result.table, result.rule) for result in qa.check_foreign(FINDINGS)[0]
             if result.broken}
    assert {(name, rule) for name, _, rule in found} == {
        ("tc_multi_out", "range_high"), ("tc_multi_od", "monotonic"), ("tc_multi_term", "resistance"),
        ("tc_multi_ecl", "current")}
    assert ("tc_multi_out", "pulldown", "range_high") in found
    assert ("tc_multi_term", "gnd_clamp", "resistance") in found
    assert ("tc_multi_ecl", "pullup", "current") in found
    assert "a line through the last two rows gives" in out


def test_series_and_skipped_blocks_are_reported(capsys):
    cli.main(["qa", str(CASES / "skipped_blocks.ibs")])
    out = capsys.readouterr().out
    assert "model tc_skip_ser (Series) not judged" in out
    assert "skipped [Submodel] at lines" in out
    assert "skipped [Define Package Model] at lines" in out


def test_strict_option_refuses_a_file_from_elsewhere(capsys):
    assert cli.main(["qa", "--strict", str(CASES / "multi.ibs")]) == 2
    assert "unreadable" in capsys.readouterr().out
