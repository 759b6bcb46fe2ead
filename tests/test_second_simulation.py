# ----------------------------------------------------------------------
# test_second_simulation.py    Written figures against separate ngspice runs
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from erpadcurves import ibis, iv, netlist, ngspice, pad, sweep, trip

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "ibis" / "gpiov2_tt_025c.ibs"
THREE_CORNERS = ROOT / "build" / "ibis" / "candidates" / "gpiov2.ibs"
SINGLE_CORNER = ROOT / "build" / "ibis" / "candidates" / "gpiov2_tt_025c.ibs"
NETLIST = ROOT / "build" / "netlist" / f"{netlist.TOP}.spice"
CORNER = "tt_025C_3v30"
PULLDOWN_AT_V = 1.65
AC_BIASES = 7
SLOW_RAMP_S = 100e-9
TRIP_RATE_V_PER_S = 0.05e6
TRIP_STEP_S = 200e-9


def built_model(name, path=BUILT):
    if not path.is_file() or not NETLIST.is_file():
        pytest.fail(f"{path} or {NETLIST} is missing: build the models first (make models)")
    model = next((each for each in ibis.read(path).models if each.name == name), None)
    if model is None or model.corners.typ != CORNER:
        pytest.fail(f"{path} has no model {name} whose typ column is {CORNER}")
    return model


@pytest.fixture(scope="module")
def written():
    return built_model("gpiov2_strong")


def pins(configuration, state):
    return sweep.set_pins(pad.pad_config(), pad.corner(CORNER), configuration, state)


def deck(folder, corner, body):
    config = pad.pad_config()
    dut = sweep.copy_dut(NETLIST, folder)
    lines = [
        f"* second simulation at {corner.name}",
        f'.lib "{ngspice.library_path()}" {corner.process}',
        f'.include "{dut.name}"',
        f".temp {corner.temperature:g}",
        ".options noinit",
        sweep.sources(config, corner),
        "Vpad pad 0 dc 0 ac 1",
        sweep.instance(sweep.subckt_ports(dut)),
        ".control",
        *body,
        "quit",
        ".endc",
        ".end",
    ]
    path = Path(folder) / "second.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def printed(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals:
            values[name.strip()] = float(value.split()[0])
    return values


# ----------------------------------------------------------------------
# [Pulldown] against two operating points
# ----------------------------------------------------------------------

def test_pulldown_matches_operating_points(written, tmp_path):
    corner = sweep.corner(CORNER)
    folder = ngspice.prepare_folder(tmp_path)
    body = [f"alter vpad dc={PULLDOWN_AT_V}"]
    for state in ("enabled_low", "three_stated"):
        body += [*pins("strong", state), "op", f"print i(vpad) > {state}.txt", "destroy all"]
    ngspice.run(deck(folder, corner, body), folder, expect=["enabled_low.txt", "three_stated.txt"])

    low = -printed(folder / "enabled_low.txt")["i(vpad)"]
    three = -printed(folder / "three_stated.txt")["i(vpad)"]
    expected = low - three
    table = iv.interpolate(written.pulldown.voltage, written.pulldown.typ, PULLDOWN_AT_V)

    print(f"[Pulldown] at {PULLDOWN_AT_V} V: table {table * 1e3:.4f} mA, operating points {expected * 1e3:.4f} mA")
    assert expected > 10e-3
    assert table == pytest.approx(expected, rel=0.02, abs=0)


# ----------------------------------------------------------------------
# C_comp against AC admittance
# ----------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="the small-signal average leaves out the charge that the input buffer "
                                       "draws through the pad as it switches: 0.578 pF against 0.615 pF written "
                                       "at tt 25 C (0.580 pF over 34 biases), 6.5 % apart")
def test_ccomp_matches_ac_admittance(written, tmp_path):
    corner = sweep.corner(CORNER)
    folder = ngspice.prepare_folder(tmp_path)
    biases = np.linspace(0, corner.vddio, AC_BIASES)
    body = pins("strong", "three_stated")
    for index, bias in enumerate(biases):
        body += [f"alter vpad dc={bias:.4f}", "ac lin 1 1meg 1meg",
                 "let capacitance = -imag(i(vpad)) / (2 * pi * 1e6)",
                 f"print capacitance > ac{index}.txt", "destroy all"]
    ngspice.run(deck(folder, corner, body), folder, expect=[f"ac{index}.txt" for index in range(AC_BIASES)])

    capacitance = np.array([printed(folder / f"ac{index}.txt")["capacitance"] for index in range(AC_BIASES)])
    average = np.trapezoid(capacitance, biases) / corner.vddio

    print(f"C_comp: written {written.c_comp.typ * 1e12:.4f} pF, AC average {average * 1e12:.4f} pF")
    assert np.all(capacitance > 0)
    assert written.c_comp.typ == pytest.approx(average, rel=0.05, abs=0)


# ----------------------------------------------------------------------
# C_comp against a slower ramp
# ----------------------------------------------------------------------

def test_ccomp_matches_slower_ramp(written, tmp_path):
    corner = sweep.corner(CORNER)
    folder = ngspice.prepare_folder(tmp_path)
    start, rise, end = 20e-9, SLOW_RAMP_S, 2 * SLOW_RAMP_S
    body = [*pins("strong", "three_stated"),
            f"alter @vpad[pwl] = [ 0 0 {start:.3e} 0 {start + rise:.3e} {corner.vddio:g} {end:.3e} {corner.vddio:g} ]",
            f"tran 100p {end:.3e} 0 500p", "write slow.raw v(pad) i(vpad)"]
    path = deck(folder, corner, body)
    path.write_text(path.read_text().replace("Vpad pad 0 dc 0 ac 1", "Vpad pad 0 dc 0 pwl(0 0 1n 0)"))
    ngspice.run(path, folder, expect=["slow.raw"])

    raw = ngspice.read_raw(folder / "slow.raw")
    time, volts, current = raw["time"], raw["v(pad)"], -raw["i(vpad)"]
    before, after = current[np.searchsorted(time, start) - 1], current[-1]
    static = before + (after - before) * volts / corner.vddio
    capacitance = np.trapezoid(current - static, time) / corner.vddio

    print(f"C_comp: written {written.c_comp.typ * 1e12:.4f} pF, {rise * 1e9:g} ns ramp {capacitance * 1e12:.4f} pF")
    assert capacitance == pytest.approx(written.c_comp.typ, rel=0.02, abs=0)


# ----------------------------------------------------------------------
# Pull-up resistance against one operating point
# ----------------------------------------------------------------------

# gpiov2_pullup is left out of the written files, so its candidates are
# judged. The single-corner file's rows are chosen against one corner, and
# its [Pullup] of 0.69 mA at Vcc lies 48 uA off, inside the reduction's 50 uA.
@pytest.mark.parametrize("path", [
    THREE_CORNERS,
    pytest.param(SINGLE_CORNER, marks=pytest.mark.xfail(strict=True, reason="the single-corner candidates file "
                                                                           "gives 5.115 kOhm at 0 V against 4.788 kOhm "
                                                                           "from the operating points")),
])
def test_pullup_matches_operating_points(tmp_path, path):
    corner = sweep.corner(CORNER)
    model = built_model("gpiov2_pullup", path)
    folder = ngspice.prepare_folder(tmp_path)
    body = ["alter vpad dc=0"]
    for state in ("enabled_high", "three_stated"):
        body += [*pins("pullup", state), "op", f"print i(vpad) > {state}.txt", "destroy all"]
    ngspice.run(deck(folder, corner, body), folder, expect=["enabled_high.txt", "three_stated.txt"])

    # The pull-up sources current out of the pad, so the current into the pad is negative
    high = -printed(folder / "enabled_high.txt")["i(vpad)"]
    three = -printed(folder / "three_stated.txt")["i(vpad)"]
    hand = corner.vddio / (three - high)
    table = corner.vddio / -iv.interpolate(model.pullup.voltage, model.pullup.typ, corner.vddio)

    print(f"pull-up at 0 V: table {table / 1e3:.4f} kOhm, operating points {hand / 1e3:.4f} kOhm")
    assert 1e3 < hand < 1e5
    assert table == pytest.approx(hand, rel=0.02, abs=0)


# ----------------------------------------------------------------------
# Input trip points against a faster ramp
# ----------------------------------------------------------------------

def test_trip_points_match_faster_ramp(tmp_path):
    corner = sweep.corner(CORNER)
    model = built_model("gpiov2_in_pullup")
    folder = ngspice.prepare_folder(tmp_path)
    rise = corner.vddio / TRIP_RATE_V_PER_S
    pwl = f"[ 0 0 {rise:.4e} {corner.vddio:g} {rise + 1e-7:.4e} {corner.vddio:g} {2 * rise + 1e-7:.4e} 0 ]"
    body = [*pins("pullup", "three_stated"), f"alter @vpad[pwl] = {pwl}",
            f"tran {TRIP_STEP_S:.2e} {2 * rise + 1e-7:.4e} 0 {TRIP_STEP_S:.2e}", "write trip.raw v(pad) v(in)"]
    path = deck(folder, corner, body)
    path.write_text(path.read_text().replace("Vpad pad 0 dc 0 ac 1", "Vpad pad 0 dc 0 pwl(0 0 1n 0)"))
    ngspice.run(path, folder, expect=["trip.raw"])

    raw = ngspice.read_raw(folder / "trip.raw")
    peak = int(np.argmax(raw["v(pad)"]))
    up = [raw[name][:peak + 1] for name in ("time", "v(pad)", "v(in)")]
    down = [raw[name][peak:] for name in ("time", "v(pad)", "v(in)")]
    found = trip.figures(up, down, corner.vccd / 2)

    print(f"Vinh: written {model.vinh.typ:.4f} V, faster ramp {found['vinh_v']:.4f} V; "
          f"Vinl: written {model.vinl.typ:.4f} V, faster ramp {found['vinl_v']:.4f} V")
    assert found["vinh_v"] - found["vinl_v"] > 0.05
    assert model.vinh.typ == pytest.approx(found["vinh_v"], abs=0.01)
    assert model.vinl.typ == pytest.approx(found["vinl_v"], abs=0.01)


# ----------------------------------------------------------------------
# V-t tables
# ----------------------------------------------------------------------

FINE_STEP_S  = 20e-12
FINE_SPAN_S  = 5e-9


def written_waveform(model, edge, level):
    found = [waveform for waveform in getattr(model, edge) if waveform.v_fixture.typ == level]
    assert len(found) == 1
    return found[0].time, found[0].typ


def test_ramp_matches_the_written_waveforms_by_hand(written):
    # 0.6 of the swing over the 20 to 80 % time, read off the written table
    def by_hand(time, volts):
        start, end = volts[0], volts[-1]
        times = []
        for fraction in (0.2, 0.8):
            level = start + fraction * (end - start)
            index = int(np.flatnonzero((volts - level) * np.sign(end - start) >= 0)[0])
            t0, t1, v0, v1 = time[index - 1], time[index], volts[index - 1], volts[index]
            times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        return 0.6 * abs(end - start) / (times[1] - times[0])

    rising = by_hand(*written_waveform(written, "rising", 0.0))
    falling = by_hand(*written_waveform(written, "falling", written.voltage_range.typ))
    ramp = written.ramp
    assert ramp.rising_dv.typ / ramp.rising_dt.typ == pytest.approx(rising, rel=0.02)
    assert ramp.falling_dv.typ / ramp.falling_dt.typ == pytest.approx(falling, rel=0.02)

    # the two edges differ by far more than the bound, so a swap is caught
    assert abs(rising / falling - 1) > 0.1


def test_waveform_matches_a_finer_step(written, tmp_path):
    """The strong rising edge into 50 Ohm to VSSIO over its first 5 ns, at a 20 ps largest step."""
    from erpadcurves import vt

    config = pad.pad_config()
    config["vt"] = {**config["vt"], "max_step_s": FINE_STEP_S,
                    "window_s": {"strong": {"rising": FINE_SPAN_S, "falling": FINE_SPAN_S}}}
    corner = pad.corner(CORNER)
    folder = ngspice.prepare_folder(tmp_path)
    run = vt.Run("strong", "rising", "gnd")
    path = vt.deck(corner, sweep.copy_dut(NETLIST, folder), folder, config, [run])
    ngspice.run(path, folder, expect=[f"{run.name}.raw"])
    time, volts = vt.windowed(ngspice.read_raw(folder / f"{run.name}.raw"), config, run)

    table_time, table_volts = written_waveform(written, "rising", 0.0)
    final = table_volts[-1]
    for fraction in (0.2, 0.5, 0.8):
        fine = vt.crossing(time, volts, fraction, 0.0, final)
        table = vt.crossing(table_time, table_volts, fraction, 0.0, final)
        assert abs(table - fine) <= max(2e-12, 0.05 * fine), (fraction, table, fine)
    assert np.interp(FINE_SPAN_S, table_time, table_volts) == pytest.approx(volts[-1], abs=0.02 * final)
