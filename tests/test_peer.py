# ----------------------------------------------------------------------
# test_peer.py    Peer reading of IBIS files with pyibis-ami
# ----------------------------------------------------------------------

import logging
import shutil
import sys
import tomllib
import types
import warnings
from importlib import metadata
from pathlib import Path

import pytest

from erpadcurves import peer

ROOT      = Path(__file__).parent.parent
CASES     = Path(__file__).parent / "cases" / "ibis"
SMALL     = CASES / "small.ibs"
RECEIVERS = CASES / "small_receivers.ibs"

ROW       = "1.0             20.0mA    15.0mA    25.0mA"


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def copied(tmp_path, source=SMALL, name=None):
    target = tmp_path / (name or source.name)
    shutil.copy(source, target)
    return target


def edited(tmp_path, old, new, name="garbled.ibs"):
    text = SMALL.read_text()
    assert old in text
    target = tmp_path / name
    target.write_text(text.replace(old, new, 1))
    return target


def fake_parser(monkeypatch, model_class):
    module = types.ModuleType(peer.MODULE)
    module.IBISModel = model_class
    monkeypatch.setitem(sys.modules, peer.MODULE, module)


# ----------------------------------------------------------------------
# Good files
# ----------------------------------------------------------------------

def test_good_file_parses_with_its_warnings(tmp_path):
    verdict = peer.read(copied(tmp_path))

    assert verdict.parsed
    assert verdict.verdict == "parsed"
    assert verdict.message == ""
    assert verdict.models == ["small_drv"]
    assert verdict.version == metadata.version("pyibis-ami")
    assert any("small_drv (3-state) lacks usable [Ramp]" in line for line in verdict.warnings)
    assert any("1.65 V is outside the table" in line for line in verdict.warnings)
    assert all(line.split(":", 1)[0] in ("WARNING", "INFO") for line in verdict.warnings)


def test_two_column_row_is_at_the_limit(tmp_path):
    verdict = peer.read(edited(tmp_path, ROW, "1.0             20.0mA"))
    assert verdict.parsed, verdict.message


def test_pin_matches_installed_version():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())
    pins = [line for line in project["project"]["dependencies"] if line.startswith("pyibis-ami")]
    assert pins == [f"pyibis-ami=={metadata.version('pyibis-ami')}"]


def test_logger_state_is_restored(tmp_path, caplog):
    logger = logging.getLogger(peer.LOGGER)
    level, propagate = logger.level, logger.propagate
    with caplog.at_level(logging.DEBUG):
        peer.read(copied(tmp_path))

    assert (logger.level, logger.propagate) == (level, propagate)
    assert not [record for record in caplog.records if record.name.startswith(peer.LOGGER)]


# ----------------------------------------------------------------------
# Garbled and missing files
# ----------------------------------------------------------------------

@pytest.mark.parametrize("old, new, expected", [
    ("[End]",                     "[Edn]",                       "expected: ends with [End] at line"),
    ("[Model]         small_drv", "[Modle]         small_drv",   "This IBIS model has no models!"),
    (ROW,                         "1.0",                         "expected: ends with [End] at line"),
    (ROW,                         ROW + "   1.0mA",                "expected: ends with [End] at line"),
    ("3-state",                   "Tri-state",                   "Expecting: End; got: Model."),
], ids=["end_misspelt", "model_misspelt", "row_cut", "row_five_columns", "model_type_garbled"])
def test_garbled_file_is_a_parse_failure(tmp_path, old, new, expected):
    verdict = peer.read(edited(tmp_path, old, new))

    assert not verdict.parsed
    assert verdict.verdict == "parse failure"
    assert expected in verdict.message
    assert verdict.models == []


def test_missing_ramp_cause_is_kept(tmp_path):
    verdict = peer.read(copied(tmp_path, RECEIVERS))

    assert not verdict.parsed
    assert "Expecting: End; got: Model." in verdict.message
    assert any("[Model] small_io: Missing [Ramp]!" in line for line in verdict.warnings)


def test_missing_file_is_a_parse_failure(tmp_path):
    verdict = peer.read(tmp_path / "absent.ibs")

    assert verdict.verdict == "parse failure"
    assert verdict.message.startswith("FileNotFoundError: ")


def test_undecodable_file_is_a_parse_failure(tmp_path):
    path = tmp_path / "binary.ibs"
    path.write_bytes(SMALL.read_bytes().replace(b"test input", b"test \xff\xfe input"))
    verdict = peer.read(path)

    assert verdict.verdict == "parse failure"
    assert verdict.message.startswith("UnicodeDecodeError: ")


@pytest.mark.xfail(strict=True, reason="pyibis-ami skips an unknown keyword inside [Model], "
                                       "so a misspelt table only shows as a missing-table warning")
def test_misspelt_table_keyword_fails(tmp_path):
    assert not peer.read(edited(tmp_path, "[Pulldown]", "[Pulldwn]")).parsed


@pytest.mark.xfail(strict=True, reason="pyibis-ami drops unknown letters after a number, "
                                       "so 20.0xA is read as 20 A")
def test_garbled_unit_fails(tmp_path):
    assert not peer.read(edited(tmp_path, "20.0mA    15.0mA", "20.0xA    15.0mA")).parsed


# ----------------------------------------------------------------------
# Capture channels
# ----------------------------------------------------------------------

def test_every_channel_is_captured(monkeypatch, tmp_path):
    class Noisy:
        def __init__(self, path):
            logging.getLogger("pyibisami.ibis.parser").debug("trace dropped")
            logging.getLogger("pyibisami.ibis.parser").debug("%s: Expected `%s`", "[Model]", "cause")
            logging.getLogger("pyibisami.ibis.model").warning("logged %s", "twice")
            warnings.warn("deprecated call", DeprecationWarning)
            print("printed line")
            print("error line", file=sys.stderr)
            self.model_dict = {"models": {"alpha": None, "beta": None}}
            self.ibis_parsing_errors = "Success!\nWarnings:\n- logged twice\n- returned only"

    fake_parser(monkeypatch, Noisy)
    verdict = peer.read(tmp_path / "noisy.ibs")

    assert verdict.parsed
    assert verdict.models == ["alpha", "beta"]
    assert verdict.warnings == [
        "DEBUG: [Model]: Expected `cause`",
        "WARNING: logged twice",
        "DeprecationWarning: deprecated call",
        "stdout: printed line",
        "stderr: error line",
        "returned: returned only",
    ]


def test_parser_crash_is_a_parse_failure(monkeypatch, tmp_path):
    class Crashing:
        def __init__(self, path):
            print("before crash")
            raise KeyError("manufacturer")

    fake_parser(monkeypatch, Crashing)
    verdict = peer.read(tmp_path / "crash.ibs")

    assert verdict.verdict == "parse failure"
    assert verdict.message == "KeyError: 'manufacturer'"
    assert verdict.warnings == ["stdout: before crash"]


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def test_report_lists_every_file_in_order(tmp_path):
    good = copied(tmp_path, name="zulu.ibs")
    garbled = edited(tmp_path, "[End]", "[Edn]", name="alpha.ibs")
    missing = tmp_path / "mike.ibs"
    paths = [good, garbled, missing, RECEIVERS]

    out = peer.write(paths, tmp_path / "reports" / "peer.md")
    text = out.read_text()

    rows = [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| File")]
    assert [row.split(" | ")[0][2:] for row in rows] == [str(path) for path in paths]
    assert [row.split(" | ")[1] for row in rows] == ["parsed", "parse failure", "parse failure", "parse failure"]
    headings = [line for line in text.splitlines() if line.startswith("### ")]
    assert headings == [f"### 2.{number} {path}" for number, path in enumerate(paths, start=1)]

    assert f"pyibis-ami {metadata.version('pyibis-ami')}" in text
    assert "stands in for pybis" in text
    for path in paths:
        verdict = peer.read(path)
        assert verdict.message in text
        for line in verdict.warnings:
            assert line in text


def test_report_of_no_file(tmp_path):
    text = peer.write([], tmp_path / "peer.md").read_text()
    assert "No file was given." in text


def test_report_keeps_pipes_and_fences(monkeypatch, tmp_path):
    class Odd:
        def __init__(self, path):
            print("```fence``` inside")
            self.model_dict = {"models": {"a|b": None}}
            self.ibis_parsing_errors = "Success!"

    fake_parser(monkeypatch, Odd)
    text = peer.write([tmp_path / "odd.ibs"], tmp_path / "peer.md").read_text()

    assert "| a\\|b |" in text
    assert "````text\nstdout: ```fence``` inside\n````" in text


# ----------------------------------------------------------------------
# Missing package
# ----------------------------------------------------------------------

def test_missing_package_is_not_read(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, peer.MODULE, None)
    paths = [copied(tmp_path), tmp_path / "absent.ibs"]

    verdict = peer.read(paths[0])
    assert not verdict.parsed
    assert verdict.verdict == "not read"
    assert verdict.message.startswith("not read: pyibis-ami is not installed (")
    assert verdict.message.endswith(")")

    text = peer.write(paths, tmp_path / "peer.md").read_text()
    rows = [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| File")]
    assert [row.split(" | ")[1] for row in rows] == ["not read", "not read"]
    assert text.count("not read: pyibis-ami is not installed (") == 2
    assert "stands in for pybis" in text
