# ----------------------------------------------------------------------
# signoffbench.py    Sign-off environment and built columns of the benches
# ----------------------------------------------------------------------

import os
import re
from pathlib import Path

from . import ibis, models, ngspice, pad, sweep

IBIS_FOLDER = Path("build/ibis")
INCLUDES = 16   # nesting of .include files followed for the pad's ports


class BenchError(Exception):
    pass


def environment():
    wanted = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDDIO",
              "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in wanted if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in wanted}


def netlist_ports(path, seen=()):
    """Ports of the pad subcircuit, following the includes of the sign-off's netlist."""
    path = Path(path)
    if len(seen) > INCLUDES:
        raise BenchError(f"{path}: includes nest deeper than {INCLUDES} files from {seen[0]}")
    text = path.read_text(errors="replace")
    found = sweep.netlist.subcircuits(text)
    if sweep.netlist.TOP.lower() in found:
        return found[sweep.netlist.TOP.lower()][1][0].split()[2:]
    for included in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', text):
        target = Path(included) if Path(included).is_absolute() else path.parent / included
        if target not in seen and target.is_file():
            ports = netlist_ports(target, (*seen, path))
            if ports:
                return ports
    return None


def run_at(deck, expect, corner, error=BenchError):
    """CPU seconds of one ngspice run of the deck, which must have run at the corner's temperature."""
    usage = {}
    log = ngspice.run(deck, deck.parent, expect=expect, usage=usage)
    if ngspice.temperatures(log) != [corner.temperature]:
        raise error(f"{deck} ran at {ngspice.temperatures(log)} C, not {corner.temperature:g} C")
    return usage["cpu_s"]


# ----------------------------------------------------------------------
# Built columns
# ----------------------------------------------------------------------

def built_files(corner, release, ibis_folder=IBIS_FOLDER, candidates=True):
    """(path, candidate) of every file of the build that has a column at the corner.

    A file that the build must have written and did not fails.
    """
    config = models.configured()
    excluded = models.exclusions(config)
    found = []
    for entry in models.files_of(config, pad.corners(release)):
        if corner.name not in models.corners_of(entry):
            continue
        places = [(Path(ibis_folder) / entry["name"], False)]
        if candidates and models.split_models(config, entry, excluded)[1]:
            places.append((Path(ibis_folder) / models.CANDIDATES / entry["name"], True))
        for path, candidate in places:
            if not path.is_file():
                raise BenchError(f"{path} is missing")
            found.append((path, candidate))
    if not found:
        raise BenchError(f"no written file holds corner {corner.name}")
    return found


def column_at(path, model, corner):
    """The first column of the model that holds the corner, whose Vcc must be the corner's VDDIO."""
    name = models.column_of(model, corner.name)
    vcc = getattr(model.voltage_range, name)
    if abs(vcc - corner.vddio) > 1e-9:
        raise BenchError(f"{path}: the {name} column has Vcc {vcc} V, corner {corner.name} has {corner.vddio} V")
    return name


def written_columns(corner, model_name, ibis_folder=IBIS_FOLDER, release=False, candidates=True):
    """(file, model, column name) of every built column of the model at the corner.

    Candidates files count unless candidates is false. A file that holds
    the corner in several columns gives its first.
    """
    found = []
    for path, _ in built_files(corner, release, ibis_folder, candidates):
        model = next((each for each in ibis.read(path).models if each.name == model_name), None)
        if model is None:
            continue
        found.append((path, model, column_at(path, model, corner)))
    if not found:
        raise BenchError(f"no built file of corner {corner.name} holds model {model_name}")
    return found
