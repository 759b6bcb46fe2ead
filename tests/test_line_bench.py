# ----------------------------------------------------------------------
# test_line_bench.py    Line bench decks and figures
# ----------------------------------------------------------------------

import tomllib
from pathlib import Path

import numpy as np
import pytest

from erpadcurves import pad
from erpadcurves.line import bench as line_bench
from erpadcurves.line import solver

CASES = Path(__file__).parent / "cases" / "line"
VCC   = 3.3


def edge(time, near, far):
    return line_bench.Edge(np.asarray(time, dtype=float), np.asarray(near, dtype=float), np.asarray(far, dtype=float))


def rising_far(overshoot=0.1, settled=3.3, delay=2e-9, rise=1e-9):
    """A far end that rises through its midpoint at delay + rise/2, overshoots and settles."""
    time = np.linspace(0, 20e-9, 4001)
    volts = np.clip((time - delay) / rise, 0, 1) * settled
    bump = overshoot * np.exp(-((time - delay - 1.5 * rise) / 0.4e-9) ** 2)
    return time, volts + bump * (time > delay + rise)


def falling_near():
    """A driving pad that first rises by 60 mV from pre-driver coupling and then falls at 1 ns."""
    time = np.linspace(0, 10e-9, 2001)
    coupling = 0.06 * np.exp(-((time - 0.5e-9) / 0.2e-9) ** 2)
    fall = np.clip((time - 1e-9) / 1e-9, 0, 1) * VCC
    return time, VCC + coupling - fall


# ----------------------------------------------------------------------
# Reference figures
# ----------------------------------------------------------------------

def test_level_is_the_midpoint_of_the_settled_levels():
    time, far = rising_far(settled=1.735)
    known = line_bench.reference(edge(time, np.clip(time / 1e-9, 0, 1) * VCC, far), "rising", VCC)
    assert known.level == pytest.approx(1.735 / 2, rel=1e-6)
    assert known.settled == pytest.approx(far[-1])
    assert known.crossing == pytest.approx(2.5e-9, abs=1e-12)


def test_departure_of_a_falling_edge_ignores_the_rise_before_it():
    # Finding B1: counted in either direction, the 60 mV rise would start
    # the bound near 0.4 ns. In the edge's own direction it starts at 1.01 ns.
    time, near = falling_near()
    far = VCC - np.clip((time - 2e-9) / 1e-9, 0, 1) * VCC
    known = line_bench.reference(edge(time, near, far), "falling", VCC)
    assert known.departure == pytest.approx(1.01e-9, abs=2e-12)
    assert known.crossing == pytest.approx(2.5e-9, abs=1e-12)


# ----------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------

def known_rising():
    time, far = rising_far()
    near = np.clip(time / 1e-9, 0, 1) * VCC
    return line_bench.reference(edge(time, near, far), "rising", VCC), time, far


@pytest.mark.parametrize("shift, broken", [(0.99, False), (1.01, True)])
def test_crossing_just_inside_and_just_past_its_bound(shift, broken):
    known, time, far = known_rising()
    allowed = 0.05 * (known.crossing - known.departure)
    judged = line_bench.judge(known, time + shift * allowed, far, "rising")
    assert judged.crossing == pytest.approx(shift, rel=1e-3)
    assert (judged.crossing > 1) == broken


def test_crossing_floor_of_2_ps():
    known = line_bench.Reference(1.65, 3.3, 1.0e-9, 1.01e-9, 3.3, 1.65)
    time = np.array([0.0, 1.0e-9, 1.02e-9, 5e-9])
    far = np.array([0.0, 0.0, 3.3, 3.3])
    # 5 % of 10 ps is 0.5 ps, so the 2 ps floor applies; this crossing is 0.1 ps late
    judged = line_bench.judge(known, time + 0.1e-12, far, "rising")
    assert judged.crossing == pytest.approx(0.05, rel=1e-2)


def test_a_lost_overshoot_fails_the_peak_figure():
    # Finding B2: a 100 mV overshoot counts against 50 mV, not against 5 % of 3.4 V
    known, time, far = known_rising()
    _, flat = rising_far(overshoot=0.0)
    judged = line_bench.judge(known, time, flat, "rising")
    assert known.maximum - known.settled == pytest.approx(0.1, abs=2e-3)
    assert judged.peak == pytest.approx(2.0, rel=0.03)


@pytest.mark.parametrize("excess, broken", [(0.049, False), (0.051, True)])
def test_peak_just_inside_and_just_past_its_floor(excess, broken):
    known, time, far = known_rising()
    judged = line_bench.judge(known, time, far + excess * (time > known.crossing + 0.5e-9), "rising")
    assert (judged.peak > 1) == broken


def test_large_excursion_uses_five_percent():
    known = line_bench.Reference(0.0, 0.0, 0.0, 1e-9, 2.0, -2.0)
    time = np.array([0.0, 0.5e-9, 1.5e-9, 2e-9])
    far = np.array([-1.0, -1.0, 2.11, 0.0])
    judged = line_bench.judge(known, time, far, "rising")
    # the maximum (about 2.11 V) is 0.11 V off against 5 % of 2 V
    assert judged.peak > 1


def test_worst_picks_the_greatest_in_either_order():
    low = line_bench.Judgement(0.2, 0.7, "low")
    high = line_bench.Judgement(0.9, 0.1, "high")
    for order in ([("a", low), ("b", high)], [("b", high), ("a", low)]):
        assert line_bench.worst(order, "crossing") == (0.9, "b")
        assert line_bench.worst(order, "peak") == (0.7, "a")


def test_worst_keeps_the_first_of_equal_figures():
    first, second = line_bench.Judgement(0.5, 0.5, "first"), line_bench.Judgement(0.5, 0.5, "second")
    assert line_bench.worst([("a", first), ("b", second)], "crossing") == (0.5, "a")


def test_worst_of_nothing_fails():
    with pytest.raises(line_bench.LineBenchError):
        line_bench.worst([], "crossing")


def test_far_end_that_never_crosses_fails():
    known, time, _ = known_rising()
    with pytest.raises(solver.LineError, match="never crosses"):
        line_bench.judge(known, time, np.zeros_like(time), "rising")


def test_garbled_waveform_fails():
    known, time, far = known_rising()
    far = far.copy()
    far[10] = np.nan
    with pytest.raises(solver.LineError, match="not finite"):
        line_bench.judge(known, time, far, "rising")


# ----------------------------------------------------------------------
# Settling and windows
# ----------------------------------------------------------------------

@pytest.mark.parametrize("tail, share", [(0.019, False), (0.021, True)])
def test_settling_just_inside_and_past(tail, share):
    time = np.linspace(0, 10e-9, 1001)
    far = np.where(time < 1e-9, 0.0, 1.0)
    far = far + tail * (time >= 9.05e-9) * (time < 9.5e-9)
    found = line_bench.settling(edge(time, far, far))
    assert found == pytest.approx(tail, rel=1e-6)
    assert (found > line_bench.SETTLE) == share


def test_edges_are_timed_from_their_own_out_point():
    settings = line_bench.line_config()
    zero, stop = line_bench.timing(settings, "gpiov2_strong")
    windows = settings["windows"]["gpiov2_strong"]
    assert zero["rising"] == pytest.approx(settings["run"]["lead_s"] + settings["run"]["ramp_s"] / 2)
    assert zero["falling"] == pytest.approx(zero["rising"] + windows["rising"])
    assert stop == pytest.approx(zero["falling"] + windows["falling"])

    time = np.linspace(0, stop, 20001)
    raw = {"time": time, "v(near)": time * 2.0, "v(far)": time * 3.0}
    found = line_bench.edges(raw, settings, "gpiov2_strong")
    assert found["falling"].time[0] == 0 and found["falling"].time[-1] == pytest.approx(windows["falling"])
    assert found["falling"].far[0] == pytest.approx(3.0 * zero["falling"])


def test_a_short_run_fails():
    settings = line_bench.line_config()
    raw = {"time": np.linspace(0, 1e-9, 11), "v(near)": np.zeros(11), "v(far)": np.zeros(11)}
    with pytest.raises(line_bench.LineBenchError, match="short of"):
        line_bench.edges(raw, settings, "gpiov2_strong")


@pytest.mark.parametrize("short, fails", [(0.5e-9, False), (1.0e-9, False), (1.5e-9, True)])
def test_run_ending_just_short_of_its_stop(short, fails):
    settings = line_bench.line_config()
    _, stop = line_bench.timing(settings, "gpiov2_strong")
    time = np.linspace(0, stop * (1 - short), 2001)
    raw = {"time": time, "v(near)": time, "v(far)": time}

    assert line_bench.STOP_ALLOWANCE == 1e-9
    if fails:
        with pytest.raises(line_bench.LineBenchError, match="short of"):
            line_bench.edges(raw, settings, "gpiov2_strong")
    else:
        assert set(line_bench.edges(raw, settings, "gpiov2_strong")) == {"rising", "falling"}


@pytest.mark.parametrize("text, message", [
    ("[line.run]\nlead_s = 1e-9\n", "max_step_s|ramp_s"),
    ("[line]\n", "no \\[line.run\\]"),
    ("garbled = [", "no readable"),
])
def test_garbled_config_fails(tmp_path, text, message):
    path = tmp_path / "line.toml"
    path.write_text(text)
    with pytest.raises(line_bench.LineBenchError, match=message):
        line_bench.line_config(path)


def test_a_pool_given_as_true_fails(tmp_path):
    text = line_bench.LINE_CONFIG.read_text().replace("pool       = 3", "pool       = true")
    path = tmp_path / "line.toml"
    path.write_text(text)
    with pytest.raises(line_bench.LineBenchError, match="pool must be a positive number"):
        line_bench.line_config(path)


def test_window_must_be_positive(tmp_path):
    text = line_bench.LINE_CONFIG.read_text().replace("rising = 80e-9", "rising = -1")
    path = tmp_path / "line.toml"
    path.write_text(text)
    with pytest.raises(line_bench.LineBenchError, match="positive rising window"):
        line_bench.line_config(path)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def test_deck_holds_both_pads_the_line_and_the_load(tmp_path):
    config, settings = pad.pad_config(), line_bench.line_config()
    corner = pad.corner("tt_025C_3v30")
    ports = ["PAD", "OUT", "OE_N", "DM[2]", "DM[1]", "DM[0]", "SLOW", "INP_DIS", "VDDIO", "VSSIO", "IN"]
    loads = solver.loads(corner.vddio)
    for name, lines in (("L4", ["Rterm far term 100", "Vterm term 0 dc 1.65", "Vseries near line_in dc 0"]),
                        ("L6", ["Cload far 0 3e-12", "Rseries near line_in 22"])):
        case = line_bench.Case("gpiov2_strong", "strong", name)
        text = line_bench.deck(case, loads[name], corner, "dut.spice", tmp_path, config, settings,
                              header="header.spice", ports=ports).read_text()
        words = [" ".join(line.split()) for line in text.splitlines()]
        for line in lines:
            assert line in words
        assert "Xdrv\n+ near out oe_n dm2 dm1 dm0 slow inp_dis\n+ vddio vssio in" in text
        assert "Xrcv\n+ far r_out r_oe_n r_dm2 r_dm1 r_dm0 r_slow r_inp_dis\n+ vddio vssio r_in" in text
        assert "Vr_dm2" in text and "Vr_out" in text
        assert f"Z0={loads[name].z0:g}" in text


def test_receiver_is_the_pullup_input():
    config, settings = pad.pad_config(), line_bench.line_config()
    corner = pad.corner("tt_025C_3v30")
    text = line_bench.sources(config, corner, "strong", settings, "gpiov2_strong")
    levels = dict(line.split()[1:4:2] for line in text.splitlines() if line.startswith("Vr_"))
    assert levels == {"r_dm2": "0", "r_dm1": "1.8", "r_dm0": "0", "r_slow": "0", "r_oe_n": "0", "r_out": "1.8",
                      "r_inp_dis": "0"}
    assert "PWL(" in next(line for line in text.splitlines() if line.startswith("Vout "))


def test_unknown_judged_model_fails():
    settings = line_bench.line_config()
    with pytest.raises(line_bench.LineBenchError, match="nokit_model is not a model"):
        line_bench.cases(pad.pad_config(), settings, ["nokit_model"])


def test_judged_model_without_a_window_fails():
    settings = line_bench.line_config()
    settings = {**settings, "windows": {"gpiov2_slow": settings["windows"]["gpiov2_slow"]}}
    with pytest.raises(line_bench.LineBenchError, match="no window of gpiov2_strong"):
        line_bench.cases(pad.pad_config(), settings, ["gpiov2_strong"])


def test_cases_follow_the_judged_models():
    found = line_bench.cases(pad.pad_config(), line_bench.line_config(), ["gpiov2_strong"])
    assert [case.name for case in found] == [f"gpiov2_strong.L{index}" for index in range(1, 7)]


# ----------------------------------------------------------------------
# Runs shared by the two benches
# ----------------------------------------------------------------------

def test_shared_runs_are_made_once_and_remade_for_another_netlist(tmp_path, monkeypatch):
    config, settings = pad.pad_config(), line_bench.line_config()
    corner = pad.corner("tt_025C_3v30")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    bench_dir = tmp_path / "signoff" / "gpiov2" / "spec" / "bergeron" / corner.name
    bench_dir.mkdir(parents=True)
    environment = {"header": str(header), "netlist": str(netlist), "dir": str(bench_dir)}
    made = []

    def simulate(corner, environment, config, settings, folder, judged):
        made.append(folder)
        return [("case", None, 1.0)]

    stop = max(line_bench.timing(settings, model)[1] for model in settings["windows"])
    time = np.linspace(0, stop, 101)
    raw = {"time": time, "v(near)": time, "v(far)": time}
    monkeypatch.setattr(line_bench, "transistor_runs", simulate)
    monkeypatch.setattr(line_bench.ngspice, "read_raw", lambda path: raw)

    judged = {"gpiov2_strong": []}
    first, folder, simulated = line_bench.shared_runs(corner, environment, config, settings, judged)
    assert simulated and folder == tmp_path / "signoff" / "gpiov2" / "line" / corner.name
    again, _, simulated = line_bench.shared_runs(corner, environment, config, settings, judged)
    assert not simulated and len(made) == 1
    assert [case.name for case, _, _ in again] == [case.name for case in line_bench.cases(config, settings, judged)]

    # The sign-off names each bench in a comment of its netlist wrapper
    netlist.write_text("* the cells of bench playback\n")
    _, _, simulated = line_bench.shared_runs(corner, environment, config, settings, judged)
    assert not simulated and len(made) == 1

    netlist.write_text("* cells\n.include other.spice\n")
    _, _, simulated = line_bench.shared_runs(corner, environment, config, settings, judged)
    assert simulated and len(made) == 2

    # Other judged models are other runs
    _, _, simulated = line_bench.shared_runs(corner, environment, config, settings, {"gpiov2_slow": []})
    assert simulated and len(made) == 3


def test_outside_the_sign_off_a_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert line_bench.main(["tt_025C_3v30"]) == 1
    assert "is missing" in capsys.readouterr().err


def test_line_bench_of_an_unknown_kind_fails():
    with pytest.raises(line_bench.LineBenchError, match="give bergeron or playback"):
        line_bench.run_line("nokit", False)


# ----------------------------------------------------------------------
# Solver against playback
# ----------------------------------------------------------------------

ROOT  = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "ibis" / "gpiov2_tt_025c.ibs"


@pytest.mark.parametrize("shift, broken", [(0.99, False), (1.01, True)])
def test_agreement_crossing_just_inside_and_past(shift, broken):
    time, far = rising_far()
    crossing = 2.5e-9
    moved = (time + shift * 0.01 * crossing, far)
    ratio, _ = line_bench.agreement(moved, (time, far), "rising")
    assert ratio == pytest.approx(shift, rel=1e-3)
    assert (ratio > 1) == broken


@pytest.mark.parametrize("excess, broken", [(0.0099, False), (0.0101, True)])
def test_agreement_peak_just_inside_and_past(excess, broken):
    time, far = rising_far()
    raised = far + excess * (time > 3e-9)
    _, ratio = line_bench.agreement((time, raised), (time, far), "rising")
    assert (ratio > 1) == broken


def test_solver_agrees_with_playback_on_every_load(tmp_path):
    from erpadcurves import ibis
    from erpadcurves.line import playback

    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing: build the models first (make models)")
    models = {model.name: model for model in ibis.read(BUILT).models}
    loads = solver.loads(models["gpiov2_strong"].voltage_range.typ)
    worst = (0.0, 0.0)
    for name, load in loads.items():
        for edge in ("rising", "falling"):
            solved = solver.simulate(models["gpiov2_strong"], models["gpiov2_in_pullup"], "typ", edge, load, 30e-9)
            time, _, far = playback.run(BUILT, "gpiov2_strong", "typ", edge, load, 30e-9, tmp_path / f"{name}.{edge}")
            found = line_bench.agreement((solved.time, solved.far), (time, far), edge)
            worst = tuple(max(pair) for pair in zip(worst, found))
    assert worst[0] <= 1 and worst[1] <= 1, worst


# ----------------------------------------------------------------------
# Load drawn at review
# ----------------------------------------------------------------------

REVIEW = CASES / "review_load.toml"


def review_judgement(edge):
    from erpadcurves import ibis

    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing: build the models first (make models)")
    models = {model.name: model for model in ibis.read(BUILT).models}
    reference = tomllib.loads(REVIEW.read_text())["reference"][edge]
    load = solver.loads(models["gpiov2_strong"].voltage_range.typ, REVIEW)["R1"]
    result = solver.simulate(models["gpiov2_strong"], models["gpiov2_in_pullup"], "typ", edge, load, 40e-9)
    return line_bench.judge(line_bench.Reference(**reference), result.time, result.far, edge)


def test_review_load_rising_edge():
    judgement = review_judgement("rising")
    assert judgement.crossing <= 1 and judgement.peak <= 1, judgement.detail


# A listed miss: the falling far end crosses 110 ps early against an
# allowance of 97.5 ps (ratio 1.13), and 112 ps early with the typ column of
# the three-corner file
@pytest.mark.xfail(strict=True, reason="the written strong model misses the crossing figure on the falling edge "
                                       "into the review load (ratio 1.13)")
def test_review_load_falling_edge():
    judgement = review_judgement("falling")
    assert judgement.peak <= 1, judgement.detail
    assert judgement.crossing <= 1, judgement.detail
