# ----------------------------------------------------------------------
# test_second_simulation.py    Written figures against separate ngspice runs
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from erpadcurves import ibis, iv, netlist, ngspice, sweep

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "ibis" / "gpiov2.ibs"
NETLIST = ROOT / "build" / "netlist" / f"{netlist.TOP}.spice"
CORNER = "tt_025C_3v30"
PULLDOWN_AT_V = 1.65
AC_BIASES = 7
SLOW_RAMP_S = 100e-9


@pytest.fixture(scope="module")
def written():
    if not BUILT.is_file() or not NETLIST.is_file():
        pytest.fail(f"{BUILT} or {NETLIST} is missing: build the models first (make models)")
    model = ibis.read(BUILT).models[0]
    if model.corners.typ != CORNER:
        pytest.fail(f"the typ column of {BUILT} is {model.corners.typ}, not {CORNER}")
    return model


def deck(folder, corner, body):
    config = sweep.pad_config()
    dut = sweep.copy_dut(NETLIST, folder)
    lines = [
        f"* second simulation at {corner.name}",
        f'.lib "{ngspice.library_path()}" {corner.process}',
        f'.include "{dut.name}"',
        f".temp {corner.temperature:g}",
        ".options noinit",
        sweep.sources(config, "strong", corner),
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
        body += [f"alter voe_n dc={corner.vccd if state == 'three_stated' else 0}", "alter vout dc=0", "op",
                 f"print i(vpad) > {state}.txt", "destroy all"]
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
    body = [f"alter voe_n dc={corner.vccd:g}", "alter vout dc=0"]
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
    body = [f"alter voe_n dc={corner.vccd:g}", "alter vout dc=0",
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
