# ----------------------------------------------------------------------
# test_left_out.py    Left-out models, candidates and the pending rows
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

import synthetic
from erpadcurves import ibis, models, pad
from erpadcurves.models import EntryError

ROOT    = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
CORNERS = {corner.name: (index, corner) for index, corner in enumerate(pad.corners(release=True))}
NORMAL  = {configuration: synthetic.DRIVE for configuration in synthetic.CONFIGURATIONS}

TT, SS, FF = "tt_025C_3v30", "ss_125C_3v00", "ff_n40C_3v60"

# One miss of gpiov2_strong, written as it stands in config/ibis.toml
ENTRY = {"model": "gpiov2_strong", "corner": SS, "row": "bergeron_crossing_release", "figure": 3.92, "load": "L3",
         "edge": "falling", "commit": "18a1be3"}


def config_with(entries, runs=None):
    """The project's configuration with its left_out and line_run lists replaced."""
    config = models.configured()
    config["ibis"]["left_out"] = entries
    config["ibis"]["line_run"] = runs if runs is not None else [
        {"corner": corner, "models": ["gpiov2_strong", "gpiov2_slow", "gpiov2_pullup"], "commit": "18a1be3"}
        for corner in (TT, SS, FF)]
    return config


def names(settings):
    return [setting.name for setting in settings]


# ----------------------------------------------------------------------
# Entries
# ----------------------------------------------------------------------

def test_project_entries_are_read():
    entries = models.left_out_entries(models.configured())

    assert {(entry.model, entry.corner) for entry in entries} == {
        ("gpiov2_strong", SS), ("gpiov2_strong", FF), ("gpiov2_slow", TT), ("gpiov2_slow", SS), ("gpiov2_slow", FF),
        ("gpiov2_pullup", TT), ("gpiov2_pullup", SS), ("gpiov2_pullup", FF)}
    assert all(entry.figure > 1.0 for entry in entries)


@pytest.mark.parametrize("change, message", [
    ({"figure": None}, "must give exactly"),
    ({"model": "gpiov2_weak"}, "no line_run records gpiov2_weak"),
    ({"model": "gpiov2_in_pullup"}, "no line_run records gpiov2_in_pullup"),
    ({"corner": "tt_085C_3v30"}, "no line_run records"),
    ({"figure": "3.92"}, "no readable figure"),
    ({"figure": float("nan")}, "no readable figure"),
    ({"figure": True}, "no readable figure"),
    ({"figure": 1.0}, "so it is no miss"),
    ({"row": "bergeron_crossing"}, "no locked line row at ss_125C_3v00"),
    ({"row": "vt_strong"}, "no locked line row"),
    ({"load": "L7"}, "no load 'L7'"),
    ({"edge": "both"}, "no edge 'both'"),
    ({"commit": "27092c6"}, "is not that of the line run"),
    ({"commit": "HEAD"}, "is not that of the line run"),
    ({"extra": "x"}, "must give exactly"),
])
def test_garbled_entry_fails(change, message):
    entry = {key: value for key, value in {**ENTRY, **change}.items() if value is not None}

    with pytest.raises(EntryError, match=message):
        models.left_out_entries(config_with([entry]))


def test_figure_just_past_the_bound_is_a_miss():
    entries = models.left_out_entries(config_with([{**ENTRY, "figure": 1.0001}]))

    assert entries[0].figure == 1.0001


def test_entry_twice_fails():
    with pytest.raises(EntryError, match="two left_out entries"):
        models.left_out_entries(config_with([ENTRY, {**ENTRY, "figure": 4.0}]))


@pytest.mark.parametrize("runs, message", [
    ([{"corner": SS, "models": ["gpiov2_strong"]}], "exactly corner, models and commit"),
    ([{"corner": SS, "models": ["gpiov2_in_pullup"], "commit": "18a1be3"}], "output models"),
    ([{"corner": SS, "models": [], "commit": "18a1be3"}], "output models"),
    ([{"corner": "nokit_corner", "models": ["gpiov2_strong"], "commit": "18a1be3"}], "no known corner"),
    ([{"corner": SS, "models": ["gpiov2_strong"], "commit": "not a hash"}], "no commit hash"),
    ([{"corner": SS, "models": ["gpiov2_strong"], "commit": "18a1be3"}] * 2, "a second time"),
])
def test_garbled_line_run_fails(runs, message):
    with pytest.raises(EntryError, match=message):
        models.left_out_entries(config_with([ENTRY], runs))


# ----------------------------------------------------------------------
# Which files hold a model
# ----------------------------------------------------------------------

def files(config):
    return {entry["name"]: entry for entry in config["ibis"]["file"]}


@pytest.mark.parametrize("missed, kept", [(SS, FF), (FF, SS)])
def test_one_model_left_out_at_one_of_two_corners(missed, kept):
    config = config_with([{**ENTRY, "corner": missed}],
                         [{"corner": corner, "models": ["gpiov2_strong"], "commit": "18a1be3"}
                          for corner in (TT, SS, FF)])
    by_name = files(config)
    holding = {SS: ("gpiov2.ibs", "gpiov2_125c.ibs"), FF: ("gpiov2.ibs", "gpiov2_n40c.ibs")}

    for name, entry in by_name.items():
        written, left = models.split_models(config, entry)
        if name in holding[missed]:
            assert "gpiov2_strong" not in names(written) and list(left) == ["gpiov2_strong"]
            assert [each.corner for each in left["gpiov2_strong"]] == [missed]
        else:
            assert "gpiov2_strong" in names(written) and not left
    assert set(holding[kept]) - set(holding[missed]) and all(
        "gpiov2_strong" in names(models.split_models(config, by_name[name])[0])
        for name in holding[kept] if name not in holding[missed])


def test_missed_at_every_measured_corner_leaves_every_file():
    entries = [{**ENTRY, "model": "gpiov2_slow", "corner": corner, "row": row}
               for corner, row in ((TT, "bergeron_crossing"), (SS, "bergeron_crossing_release"))]
    runs = [{"corner": corner, "models": ["gpiov2_slow"], "commit": "18a1be3"} for corner in (TT, SS)]
    config = config_with(entries, runs)

    for entry in config["ibis"]["file"]:
        written, left = models.split_models(config, entry)
        assert "gpiov2_slow" not in names(written) and "gpiov2_slow" in left


def test_one_corner_met_keeps_the_other_files():
    runs = [{"corner": corner, "models": ["gpiov2_slow"], "commit": "18a1be3"} for corner in (TT, SS, FF)]
    config = config_with([{**ENTRY, "model": "gpiov2_slow"}], runs)

    assert "gpiov2_slow" in names(models.split_models(config, files(config)["gpiov2_n40c.ibs"])[0])
    assert "gpiov2_slow" in names(models.split_models(config, files(config)["gpiov2_tt_025c.ibs"])[0])


def test_project_files_hold_the_planned_models():
    config = models.configured()
    found = {name: names(models.split_models(config, entry)[0]) for name, entry in files(config).items()}

    assert "gpiov2_strong" not in found["gpiov2.ibs"] and "gpiov2_strong" in found["gpiov2_tt_025c.ibs"]
    assert "gpiov2_strong" in found["gpiov2_025c.ibs"]
    assert all("gpiov2_slow" not in held for held in found.values())
    assert all("gpiov2_in_pullup" in held for held in found.values())


# ----------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------

def test_pending_holds_every_entry_once():
    assert models.pending_check(models.configured(), PENDING.read_text()) == []


def pending_without(text, key):
    return "\n".join(line for line in text.splitlines() if not line.startswith(key + " "))


def test_missing_pending_row_fails():
    text = pending_without(PENDING.read_text(), "plan:left_out:gpiov2_slow:tt_025C_3v30")

    assert models.pending_check(models.configured(), text) == [
        "missing row: plan:left_out:gpiov2_slow:tt_025C_3v30 bergeron_crossing 5.14 (L1 falling), "
        "run of commit 18a1be3"]


def test_extra_pending_row_fails():
    text = PENDING.read_text() + "plan:left_out:gpiov2_strong:tt_025C_3v30  bergeron_peak 1.2 (L1 rising)\n"

    assert models.pending_check(models.configured(), text) == [
        "extra row: plan:left_out:gpiov2_strong:tt_025C_3v30, which config/ibis.toml does not list"]


@pytest.mark.parametrize("old, new", [("bergeron_crossing 5.14 (L1 falling)", "bergeron_crossing 5.13 (L1 falling)"),
                                      ("bergeron_crossing 5.14 (L1 falling)", "bergeron_crossing 5.14 (L1 rising)"),
                                      ("5.14 (L1 falling), run of commit 18a1be3", "5.14 (L1 falling), run of 18a1be3")])
def test_garbled_pending_figure_fails(old, new):
    text = PENDING.read_text().replace(old, new)

    assert models.pending_check(models.configured(), text) == [
        "row plan:left_out:gpiov2_slow:tt_025C_3v30 does not begin with 'bergeron_crossing 5.14 (L1 falling), "
        "run of commit 18a1be3'"]


@pytest.mark.parametrize("row", ["plan:left_out:gpiov2_slow  bergeron_crossing 5.14", "plan:left_out:x:y:z"])
def test_garbled_pending_key_fails(row):
    problems = models.pending_check(models.configured(), PENDING.read_text() + row + "\n")

    assert problems == [f"garbled row: {row}"]


# ----------------------------------------------------------------------
# Written files of a CI build
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def ci_build(tmp_path_factory):
    build = tmp_path_factory.mktemp("left_out")
    for corner in pad.corners():
        index, _ = CORNERS[corner.name]
        synthetic.write_session(build / "runs" / corner.name, index, corner, NORMAL)
    summary, _ = models.build(build)
    return build, summary


def models_of(path):
    return {model.name: model for model in ibis.read(path).models}


def test_ci_build_writes_files_and_candidates(ci_build):
    build, summary = ci_build
    folder = build / "ibis"

    assert sorted(entry["file"] for entry in summary["files"]) == [
        "candidates/gpiov2.ibs", "candidates/gpiov2_tt_025c.ibs", "gpiov2.ibs", "gpiov2_tt_025c.ibs"]
    assert list(models_of(folder / "gpiov2.ibs")) == ["gpiov2_in_pullup"]
    assert list(models_of(folder / "gpiov2_tt_025c.ibs")) == ["gpiov2_strong", "gpiov2_in_pullup"]
    assert list(models_of(folder / "candidates" / "gpiov2.ibs")) == ["gpiov2_strong", "gpiov2_slow", "gpiov2_pullup",
                                                                      "gpiov2_in_pullup"]
    assert [path.relative_to(folder).as_posix() for path in models.written_files(build)] == [
        "gpiov2.ibs", "candidates/gpiov2.ibs", "gpiov2_tt_025c.ibs", "candidates/gpiov2_tt_025c.ibs"]


def test_every_built_file_reads_back_without_na(ci_build):
    build, _ = ci_build
    for path in models.written_files(build):
        text = path.read_text()
        assert not re.search(r"(?m)^\s*\S+(\s+\S+)*\s+NA\b", text), path
        for model in models_of(path).values():
            assert None not in (model.corners.typ, model.corners.min, model.corners.max)


def test_single_corner_file_holds_tt_in_every_column(ci_build):
    build, _ = ci_build
    for model in models_of(build / "ibis" / "gpiov2_tt_025c.ibs").values():
        assert (model.corners.typ, model.corners.min, model.corners.max) == (TT, TT, TT)
        assert model.voltage_range.typ == model.voltage_range.min == model.voltage_range.max == 3.3
        assert model.gnd_clamp.typ.tolist() == model.gnd_clamp.min.tolist() == model.gnd_clamp.max.tolist()


def test_headers_say_what_was_left_out(ci_build):
    build, _ = ci_build
    written = (build / "ibis" / "gpiov2.ibs").read_text()
    candidates = (build / "ibis" / "candidates" / "gpiov2.ibs").read_text()

    assert "Left out of this file" in written and "Candidates only" not in written
    assert "Candidates only" in candidates
    for text in (written, candidates):
        assert "gpiov2_strong: bergeron_crossing_release 3.92 (L3 falling), run of commit 18a1be3, at ss_125C_3v00" \
            in text
        assert "gpiov2_slow: bergeron_crossing 5.14 (L1 falling), run of commit 18a1be3, at tt_025C_3v30" in text

    # The single-corner file leaves out only the model that missed at tt
    single = (build / "ibis" / "gpiov2_tt_025c.ibs").read_text()
    assert "gpiov2_slow: bergeron_crossing 5.14" in single and "gpiov2_strong: bergeron" not in single


def test_every_file_says_what_c_comp_and_the_receiver_cover(ci_build):
    build, _ = ci_build
    for path in models.written_files(build):
        notes = ibis.read(path).notes
        start = notes.index("Die only, no package.")
        assert notes[start + 1:start + 3] == models.CCOMP_NOTES, path
        receiver = notes.index(models.RECEIVER_NOTES[0])
        assert notes[receiver:receiver + 2] == models.RECEIVER_NOTES, path


def test_receiver_note_names_the_only_model_and_corner_that_met_the_rows():
    config = models.configured()
    missed = {(entry.model, entry.corner) for entry in models.left_out_entries(config)}

    assert set(models.line_runs(config)) - missed == {("gpiov2_strong", TT)}
    assert [setting.name for setting in config["models"] if setting.tables == "input"] == ["gpiov2_in_pullup"]


def test_readback_of_candidates_is_judged(ci_build):
    _, summary = ci_build
    by_file = {entry["file"]: entry for entry in summary["files"]}

    assert set(by_file["candidates/gpiov2.ibs"]["models"]) == {"gpiov2_strong", "gpiov2_slow", "gpiov2_pullup",
                                                               "gpiov2_in_pullup"}
    assert all(value <= 0.5 for entry in summary["files"] for figures in entry["models"].values()
               for value in figures["readback_r"].values())


# ----------------------------------------------------------------------
# Columns that the benches judge
# ----------------------------------------------------------------------

def test_benches_judge_the_candidates_too(ci_build):
    from erpadcurves import signoffbench

    build, _ = ci_build
    corner = pad.corner(SS)
    found = signoffbench.written_columns(corner, "gpiov2_strong", build / "ibis")

    assert [(path.relative_to(build / "ibis").as_posix(), column) for path, _, column in found] == [
        ("candidates/gpiov2.ibs", "min")]
    with pytest.raises(signoffbench.BenchError, match="no built file of corner ss_125C_3v00 holds model gpiov2_strong"):
        signoffbench.written_columns(corner, "gpiov2_strong", build / "ibis", candidates=False)


def test_missing_candidates_file_fails(ci_build, tmp_path):
    from erpadcurves import signoffbench

    build, _ = ci_build
    folder = tmp_path / "ibis"
    folder.mkdir()
    for name in ("gpiov2.ibs", "gpiov2_tt_025c.ibs"):
        (folder / name).write_text((build / "ibis" / name).read_text())

    with pytest.raises(signoffbench.BenchError, match="candidates/gpiov2.ibs is missing"):
        signoffbench.written_columns(pad.corner(TT), "gpiov2_pullup", folder)


def test_line_bench_judges_the_written_push_pull_model_at_tt(ci_build):
    from erpadcurves.line import bench as line_bench

    build, _ = ci_build
    found = line_bench.judged_columns(pad.corner(TT), models.configured(), False, ibis_folder=build / "ibis")

    assert {name: [(path.name, column) for path, _, column in columns] for name, columns in found.items()} == {
        "gpiov2_strong": [("gpiov2_tt_025c.ibs", "typ")]}


@pytest.mark.parametrize("corner", [SS, FF])
def test_line_bench_with_no_written_model_fails(ci_build, corner):
    from erpadcurves.line import bench as line_bench

    build, _ = ci_build
    with pytest.raises(line_bench.LineBenchError, match=f"no written file holds an output model .* at corner {corner}"):
        line_bench.judged_columns(pad.corner(corner), models.configured(), False, ibis_folder=build / "ibis")


def test_line_bench_candidates_are_the_left_out_models(ci_build):
    from erpadcurves.line import bench as line_bench

    build, _ = ci_build
    found = line_bench.judged_columns(pad.corner(SS), models.configured(), False, candidates=True,
                                      ibis_folder=build / "ibis")

    assert {name: [(path.relative_to(build / "ibis").as_posix(), column) for path, _, column in columns]
            for name, columns in found.items()} == {
        "gpiov2_strong": [("candidates/gpiov2.ibs", "min")], "gpiov2_slow": [("candidates/gpiov2.ibs", "min")],
        "gpiov2_pullup": [("candidates/gpiov2.ibs", "min")]}


def test_release_judges_every_output_type():
    from erpadcurves.line import bench as line_bench

    assert line_bench.JUDGED_TYPES == {False: ("3-state",), True: ("3-state", "I/O")}


def test_line_bench_with_nothing_to_judge_prints_no_figure(ci_build, tmp_path, monkeypatch, capsys):
    from erpadcurves import bench

    build, _ = ci_build
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "ibis").symlink_to(build / "ibis")
    monkeypatch.chdir(tmp_path)
    corner = pad.corner(SS)
    values = {"CORNER": corner.name, "PROCESS": corner.process, "VDD": corner.vccd, "TEMP": corner.temperature,
              "VDDIO": corner.vddio, "HEADER": tmp_path / "header.spice", "NETLIST": tmp_path / "cells.spice",
              "DIR": tmp_path / "bench"}
    for key, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))

    assert bench.main(["line", "bergeron"]) == 1
    printed = capsys.readouterr()
    assert "nothing to judge" in printed.err and "error_ratio" not in printed.out
