# ----------------------------------------------------------------------
# tolerant.py    Tolerant IBIS 1.1 to 7.x reading for QA
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .model import IV_TABLES, IVTable, Model, Ramp, Triple, Waveform
from .reader import COMMENT_CHAR, COMMENT_CHARS, KEYWORD, LEADING, Block, IbisError, normal, scaled

VERSIONS = ("1.1", "2.0", "2.1", "3.0", "3.1", "3.2", "4.0", "4.1", "4.2", "5.0", "5.1",
            "6.0", "6.1", "7.0", "7.1", "7.2")

# Model_type of the specification, in its own spelling
MODEL_TYPES = (
    "Input", "Output", "I/O", "3-state",
    "Open_drain", "I/O_open_drain", "Open_sink", "I/O_open_sink", "Open_source", "I/O_open_source",
    "Input_ECL", "Output_ECL", "I/O_ECL", "3-state_ECL",
    "Terminator", "Series", "Series_switch",
    "Input_diff", "Output_diff", "I/O_diff", "3-state_diff",
)

# ----------------------------------------------------------------------
# Keywords by what the reading does with them
# ----------------------------------------------------------------------

HEADER_TEXT = ("Date", "Source", "Notes", "Disclaimer", "Copyright", "File Rev", "File Name", "IBIS Ver")
FREE_TEXT   = ("Source", "Notes", "Disclaimer", "Copyright")
COMPONENT   = ("Component", "Manufacturer", "Package", "Pin", "Model Selector")
MODEL_DATA  = ("Model", "Temperature Range", "Voltage Range", "Pullup Reference", "Pulldown Reference",
               "POWER Clamp Reference", "GND Clamp Reference", "Pulldown", "Pullup", "GND Clamp",
               "POWER Clamp", "Ramp", "Rising Waveform", "Falling Waveform", "Model Spec")

# Blocks that open with one keyword and close with another. Everything
# between them, keywords too, belongs to the block.
PAIRED = {
    "External Model":            "End External Model",
    "Algorithmic Model":         "End Algorithmic Model",
    "External Circuit":          "End External Circuit",
    "Define Package Model":      "End Package Model",
    "Begin Board Description":   "End Board Description",
    "Alternate Package Models":  "End Alternate Package Models",
    "Node Declarations":         "End Node Declarations",
    "Circuit Call":              "End Circuit Call",
    "Model Data":                "End Model Data",
    "Begin EMI Component":       "End EMI Component",
    "Begin EMI Model":           "End EMI Model",
    "Interconnect Model Set":    "End Interconnect Model Set",
    "Interconnect Model Group":  "End Interconnect Model Group",
    "Interconnect Model":        "End Interconnect Model",
    "Interconnect Model Set Selector": "End Interconnect Model Set Selector",
    "Begin Package Model":       "End Package Model",
}

# Keywords that open a scope of their own, whose tables belong to no [Model]
SCOPES = {
    "Submodel":  "a submodel's tables add to a model only through [Add Submodel], which no rule follows",
    "Test Data": "test data are a comparison for simulators, not a part of the model",
    "Test Load": "test loads are a comparison for simulators, not a part of the model",
}

# Single blocks that no rule judges, with the reason given in the report
SKIPPED = {
    # component
    "Package Model":         "package models are not judged",
    "Pin Mapping":           "bus mapping is not judged",
    "Diff Pin":              "differential pairs are judged one model at a time",
    "Repeater Pin":          "repeater pairs are not judged",
    "Series Pin Mapping":    "series pins are not judged",
    "Series Switch Groups":  "series switches are not judged",
    "Bus Label":             "bus labels are not judged",
    "Die Supply Pads":       "die supply pads are not judged",
    "Clock Pins":            "clock pins are not judged",
    # model
    "Add Submodel":          "submodels are not judged",
    "Submodel Spec":         "submodels are not judged",
    "Driver Schedule":       "driver schedules are not judged",
    "Receiver Thresholds":   "receiver thresholds are not judged",
    "External Reference":    "external references are not judged",
    "TTgnd":                 "transit times are not judged",
    "TTpower":               "transit times are not judged",
    "ISSO PU":               "ISSO tables are not judged",
    "ISSO PD":               "ISSO tables are not judged",
    "Composite Current":     "supply currents are not judged",
    "Rgnd":                  "terminator resistors are not judged",
    "Rpower":                "terminator resistors are not judged",
    "Rac":                   "terminator resistors are not judged",
    "Cac":                   "terminator capacitors are not judged",
    "On":                    "series switches are not judged",
    "Off":                   "series switches are not judged",
    "R Series":              "series elements are not judged",
    "L Series":              "series elements are not judged",
    "Rl Series":             "series elements are not judged",
    "C Series":              "series elements are not judged",
    "Lc Series":             "series elements are not judged",
    "Rc Series":             "series elements are not judged",
    "Series Current":        "series elements are not judged",
    "Series MOSFET":         "series elements are not judged",
    "GND Pulse Table":       "pulse tables are not judged",
    "POWER Pulse Table":     "pulse tables are not judged",
    "Rising Waveform Near":  "test data are not judged",
    "Falling Waveform Near": "test data are not judged",
    "Rising Waveform Far":   "test data are not judged",
    "Falling Waveform Far":  "test data are not judged",
    "Diff Rising Waveform Near":  "test data are not judged",
    "Diff Falling Waveform Near": "test data are not judged",
    "Diff Rising Waveform Far":   "test data are not judged",
    "Diff Falling Waveform Far":  "test data are not judged",
}

ENDS = {close: opened for opened, close in PAIRED.items()}
KNOWN = {normal(title): title for title in (*HEADER_TEXT, "Comment Char", "End", *COMPONENT, *MODEL_DATA,
                                            *PAIRED, *ENDS, *SCOPES, *SKIPPED)}

# File-level keywords, which end a submodel or test-data scope and, for the
# paired ones, leave no [Model] open behind them
FILE_PAIRED = {"External Circuit", "Define Package Model", "Begin Package Model", "Begin Board Description",
               "Interconnect Model Set", "Interconnect Model Set Selector"}
TOP_LEVEL   = {"Model", "Component", "End", "Model Selector", *SCOPES, *FILE_PAIRED}

REFERENCES = {"Pullup Reference": "pullup", "Pulldown Reference": "pulldown",
              "POWER Clamp Reference": "power_clamp", "GND Clamp Reference": "gnd_clamp"}

# [Model] subparameters
SUBPARAMETERS = {normal(name): name for name in (
    "Model_type", "Polarity", "Enable", "Vinl", "Vinh", "Vmeas", "Vref", "Cref", "Rref",
    "C_comp", "C_comp_pullup", "C_comp_pulldown", "C_comp_power_clamp", "C_comp_gnd_clamp",
    "Cref_rising", "Cref_falling", "Rref_rising", "Rref_falling", "Vref_rising", "Vref_falling",
    "Vmeas_rising", "Vmeas_falling", "Rref_diff", "Cref_diff", "Rpin", "Cpin", "Lpin")}
SPEC_ROWS = {normal(name): name for name in (
    "Vinh", "Vinl", "Vinh+", "Vinh-", "Vinl+", "Vinl-", "S_overshoot_high", "S_overshoot_low",
    "D_overshoot_high", "D_overshoot_low", "D_overshoot_time", "D_overshoot_area_h", "D_overshoot_area_l",
    "D_overshoot_ampl_h", "D_overshoot_ampl_l", "Pulse_high", "Pulse_low", "Pulse_time", "Vmeas", "Vref", "Cref",
    "Rref", "Cref_rising", "Cref_falling", "Rref_rising", "Rref_falling", "Vref_rising", "Vref_falling",
    "Vmeas_rising", "Vmeas_falling")}
C_COMP_PARTS = ("C_comp_pullup", "C_comp_pulldown", "C_comp_power_clamp", "C_comp_gnd_clamp")

PACKAGE  = ("R_pkg", "L_pkg", "C_pkg")
FIXTURES = {normal(name): name for name in ("R_fixture", "V_fixture", "V_fixture_min", "V_fixture_max",
                                            "C_fixture", "L_fixture", "R_dut", "L_dut", "C_dut")}
RAMP_ROWS = {normal(name): name for name in ("dV/dt_r", "dV/dt_f", "R_load")}
RESERVED_MODELS = ("POWER", "GND", "NC")

# The rule on NA in I-V tables, quoted in a refusal
NA_PASSAGE = ("I/O Buffer Information Specification, Section 6, [Pulldown], [Pullup], [GND Clamp] and "
              "[POWER Clamp], Usage Rules: data is required in the typical column, NA may stand for currents, "
              "but the first and last voltage points of any I-V table must be numbers")

SCALE       = re.compile(r"([TGMkmunpf]?)[A-Za-z]*")
FIRST_SCALE = re.compile(r"([Mkmunp]?)[A-Za-z]*")   # T, G and f came with version 2.0


def value(text, version="2.1"):
    """A number with an optional scale factor and unit letters, or None for NA."""
    if text.upper() == "NA":
        return None
    match = LEADING.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    suffix = (FIRST_SCALE if version == "1.1" else SCALE).fullmatch(text[match.end():])
    if not suffix:
        raise ValueError(f"{text!r} is not a number")
    return scaled(text, match.group(), suffix.group(1))


def columns(triple):
    return triple.typ, triple.min, triple.max


def labelled(text):
    """Words of a subparameter line, written 'Name = value' or 'Name values...'."""
    assignment = re.fullmatch(r"([^\s=]+)\s*=\s*(\S+)", text)
    return [assignment.group(1), assignment.group(2)] if assignment else text.split()


# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

@dataclass
class Skipped:
    title: str
    line: int
    last: int
    reason: str


@dataclass
class Pin:
    name: str
    signal: str
    model: str
    r_pin: float | None = None
    l_pin: float | None = None
    c_pin: float | None = None
    given: bool = False     # the row has R_pin, L_pin and C_pin columns, NA taking the [Package] typ


@dataclass
class Component:
    name: str
    line: int
    manufacturer: str = ""
    package: dict = field(default_factory=dict)     # R_pkg, L_pkg, C_pkg as Triple
    pins: list = field(default_factory=list)
    selectors: dict = field(default_factory=dict)   # name: [(model, description)]
    locations: dict = field(default_factory=dict)   # Si_location and Timing_location, Pin or Die


@dataclass
class ForeignFile:
    name: str
    version: str
    file_name: str
    header: dict                                    # header keyword: text
    components: list
    models: list
    selectors: dict                                 # every [Model Selector] of the file
    skipped: list
    remarks: list = field(default_factory=list)     # departures that do not stop the reading


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

class TolerantReader:
    def __init__(self, path):
        self.path = Path(path)
        self.version = ""
        self.remarks = []
        self.na_columns = {}     # (model, keyword): min or max columns of NA alone

    def fail(self, line, message):
        raise IbisError(f"{self.path}:{line}: {message}")

    def number(self, line, text, allow_na=False):
        try:
            result = value(text, self.version)
        except ValueError as error:
            self.fail(line, str(error))
        if result is None and not allow_na:
            self.fail(line, f"NA is not allowed here ({text})")
        return result

    def triple(self, line, words, what):
        """typ, min and max, where NA in min or max takes typ."""
        if len(words) != 3:
            self.fail(line, f"{what} needs 3 columns (typ, min, max), found {len(words)}")
        typ = self.number(line, words[0])
        rest = [self.number(line, word, allow_na=True) for word in words[1:]]
        return Triple(typ, *(typ if entry is None else entry for entry in rest))

    # ------------------------------------------------------------------
    # Lines into blocks
    # ------------------------------------------------------------------

    def blocks(self):
        try:
            text = self.path.read_bytes().decode("latin-1")
        except OSError as error:
            self.fail(0, f"cannot read the file ({error})")
        lines = text.splitlines()

        comment, found, started, closing = "|", [], False, None
        for number, raw in enumerate(lines, 1):
            change = COMMENT_CHAR.match(raw.lstrip())
            if change:
                char = re.fullmatch(r"\s*(\S)_char(\s.*)?", change.group(1))
                if not char or char.group(1) not in COMMENT_CHARS:
                    self.fail(number, "[Comment Char] must be one of the allowed characters followed by _char")
                comment = char.group(1)
                continue

            stripped = raw.split(comment, 1)[0].strip()
            if not stripped:
                continue
            keyword = KEYWORD.fullmatch(stripped) if stripped.startswith("[") else None

            # A paired block holds every line up to its end keyword, keywords of
            # its own language too
            if closing is not None:
                if keyword and normal(keyword.group(1)) == normal(closing):
                    found.append(Block(closing, number, keyword.group(2).strip()))
                    closing = None
                else:
                    found[-1].rows.append((number, stripped))
                continue

            # A free-text line may start with a bracket, and only a keyword of
            # the specification ends the text
            if keyword and KNOWN.get(normal(keyword.group(1))) is None and found \
                    and found[-1].title in FREE_TEXT:
                keyword = None
            if keyword:
                title = KNOWN.get(normal(keyword.group(1)))
                if title is None:
                    self.fail(number, f"unknown keyword [{keyword.group(1)}]")
                if not started and title != "IBIS Ver":
                    self.fail(number, "[IBIS Ver] must be the first keyword")
                started = True
                found.append(Block(title, number, keyword.group(2).strip()))
                closing = PAIRED.get(title)
            elif not found:
                self.fail(number, "text before [IBIS Ver]")
            else:
                found[-1].rows.append((number, stripped))
        if not found:
            self.fail(len(lines), "no [IBIS Ver]")
        return found, len(lines)

    # ------------------------------------------------------------------
    # File
    # ------------------------------------------------------------------

    def read(self):
        blocks, last = self.blocks()
        self.version = blocks[0].args.strip()
        header, components, models, selectors, skipped, remarks = {}, [], [], {}, [], self.remarks
        scope, index, ended = "header", 0, False

        # Each pass takes at least one block, so the walk ends within a
        # pass a block; a step that fails to advance is an error, not a hang.
        for _ in range(len(blocks)):
            if index >= len(blocks):
                break
            block = blocks[index]
            title = block.title
            if ended:
                self.fail(block.line, f"[{title}] after [End]")

            # Paired blocks swallow everything up to their end keyword
            if title in PAIRED:
                close = PAIRED[title]
                end = next((number for number in range(index + 1, len(blocks)) if blocks[number].title == close),
                           None)
                if end is None:
                    self.fail(block.line, f"[{title}] has no [{close}]")
                skipped.append(Skipped(title, block.line, blocks[end].line,
                                       f"[{title}] to [{close}] is not judged"))
                if title in FILE_PAIRED:
                    scope = "file"
                index = end + 1
                continue
            if title in ENDS:
                self.fail(block.line, f"[{title}] without [{ENDS[title]}]")

            # Submodel and test-data scopes run to the next top-level keyword
            if title in SCOPES:
                end = next((number for number in range(index + 1, len(blocks))
                            if blocks[number].title in TOP_LEVEL), len(blocks))
                lines = [blocks[end - 1].line] + [line for line, _ in blocks[end - 1].rows]
                skipped.append(Skipped(title, block.line, max(lines), SCOPES[title]))
                scope = "scope"
                index = end
                continue

            if title in SKIPPED:
                if title in ("Package Model", "Pin Mapping", "Diff Pin", "Repeater Pin", "Series Pin Mapping",
                             "Series Switch Groups", "Bus Label", "Die Supply Pads", "Clock Pins"):
                    if scope not in ("component",):
                        self.fail(block.line, f"[{title}] outside a [Component]")
                elif scope != "model":
                    self.fail(block.line, f"[{title}] outside a [Model]")
                if title == "Add Submodel":
                    models[-1]["added"] += [text.split()[0] for _, text in block.rows]
                rows = [line for line, _ in block.rows]
                skipped.append(Skipped(title, block.line, max([block.line] + rows), SKIPPED[title]))
                index += 1
                continue

            if title == "End":
                if block.args or block.rows:
                    self.fail((block.rows[0][0] if block.rows else block.line), "text after [End]")
                ended = True
            elif title in HEADER_TEXT:
                if title in ("IBIS Ver", "File Name", "File Rev") and title in header:
                    self.fail(block.line, f"[{title}] appears twice")
                text = "\n".join(([block.args] if block.args else []) + [row for _, row in block.rows])
                header[title] = f"{header[title]}\n{text}" if title in header else text
            elif title == "Component":
                if not block.args:
                    self.fail(block.line, "[Component] needs a name")
                if any(component.name == block.args for component in components):
                    self.fail(block.line, f"[Component] {block.args} is defined twice")
                components.append(Component(block.args, block.line))
                for line, text in block.rows:
                    words = text.split()
                    if len(words) != 2 or words[0].lower() not in ("si_location", "timing_location") \
                            or words[1].lower() not in ("pin", "die"):
                        self.fail(line, f"unexpected line in [Component] {block.args}")
                    components[-1].locations[words[0].capitalize()] = words[1].capitalize()
                scope = "component"
            elif title in ("Manufacturer", "Package", "Pin"):
                if scope != "component":
                    self.fail(block.line, f"[{title}] outside a [Component]")
                self.component_part(components[-1], block)
            elif title == "Model Selector":
                name = block.args
                if len(name.split()) != 1:
                    self.fail(block.line, "[Model Selector] needs a one-word name")
                if name in selectors:
                    self.fail(block.line, f"[Model Selector] {name} is defined twice")
                selectors[name] = self.selector(block)
                if components and scope == "component":
                    components[-1].selectors[name] = selectors[name]
            elif title == "Model":
                name = block.args
                if len(name.split()) != 1:
                    self.fail(block.line, "[Model] needs a one-word name")
                if name in [model["name"] for model in models]:
                    self.fail(block.line, f"[Model] {name} is defined twice")
                models.append(self.model_start(block))
                scope = "model"
            else:
                if scope != "model":
                    self.fail(block.line, f"[{title}] outside a [Model]")
                self.model_part(models[-1], block)
            index += 1

        if index < len(blocks):
            raise IbisError(f"{self.path}:{blocks[index].line}: the block walk did not advance")

        # File checks
        version = header.get("IBIS Ver", "").strip()
        if version not in VERSIONS:
            self.fail(blocks[0].line, f"[IBIS Ver] {version or '(empty)'} is not a version of the specification")
        if "File Name" not in header:
            self.fail(last, "missing [File Name]")
        if not components:
            self.fail(last, "missing [Component]")
        if not ended:
            remarks.append("the file has no [End]")
        file_name = header["File Name"].strip()
        if file_name.lower() != self.path.name.lower():
            remarks.append(f"[File Name] {file_name} differs from the file's name {self.path.name}")

        for component in components:
            typical = {name: triple.typ for name, triple in component.package.items()}
            for pin in component.pins:
                for attribute, name in (("r_pin", "R_pkg"), ("l_pin", "L_pkg"), ("c_pin", "C_pkg")):
                    if getattr(pin, attribute) is None and pin.given:
                        setattr(pin, attribute, typical.get(name))

        built = [self.model(model) for model in models]
        names = {model.name for model in built}
        for selector, entries in selectors.items():
            for model, _ in entries:
                if model not in names:
                    remarks.append(f"[Model Selector] {selector} lists {model}, which has no [Model]")
        for component in components:
            for pin in component.pins:
                if pin.model not in names and pin.model not in selectors and pin.model.upper() not in RESERVED_MODELS:
                    remarks.append(f"pin {pin.name} of {component.name} uses {pin.model}, which has no [Model]")

        return ForeignFile(self.path.name, version, file_name, header, components, built, selectors, skipped,
                           remarks)

    def unexpected(self, block):
        if block.rows:
            self.fail(block.rows[0][0], f"unexpected line in [{block.title}]")

    # ------------------------------------------------------------------
    # Components
    # ------------------------------------------------------------------

    def component_part(self, component, block):
        title = block.title
        if title == "Manufacturer":
            if component.manufacturer:
                self.fail(block.line, f"[Manufacturer] appears twice in [Component] {component.name}")
            self.unexpected(block)
            component.manufacturer = block.args
        elif title == "Package":
            if component.package:
                self.fail(block.line, f"[Package] appears twice in [Component] {component.name}")
            self.package(component, block)
        else:
            if component.pins:
                self.fail(block.line, f"[Pin] appears twice in [Component] {component.name}")
            self.pins(component, block)

    def package(self, component, block):
        if block.args:
            self.fail(block.line, "unexpected text after [Package]")
        for line, text in block.rows:
            words = text.split()
            name = {entry.lower(): entry for entry in PACKAGE}.get(words[0].lower())
            if name is None or name in component.package:
                self.fail(line, f"unexpected line in [Package] of {component.name}")
            component.package[name] = self.triple(line, words[1:], name)
        for name in PACKAGE:
            if name not in component.package:
                self.fail(block.line, f"[Package] of {component.name} has no {name}")

    def pins(self, component, block):
        columns = [word.lower() for word in block.args.split()]
        if columns not in ([], ["signal_name", "model_name"], ["signal_name", "model_name", "r_pin", "l_pin", "c_pin"]):
            self.fail(block.line, "[Pin] columns must be signal_name model_name, optionally R_pin L_pin C_pin")
        if not block.rows:
            self.fail(block.line, f"[Pin] of {component.name} lists no pin")
        seen = set()
        for line, text in block.rows:
            words = text.split()
            if len(words) not in (3, 6) or (len(words) == 6 and len(columns) != 5):
                self.fail(line, f"pin row needs {'3 or 6' if len(columns) == 5 else 3} columns, found {len(words)}")
            if words[0] in seen:
                self.fail(line, f"pin {words[0]} is listed twice")
            seen.add(words[0])
            parasitics = [self.number(line, word, allow_na=True) for word in words[3:]]
            component.pins.append(Pin(*words[:3], *parasitics, given=bool(parasitics)))

    def selector(self, block):
        if not block.rows:
            self.fail(block.line, f"[Model Selector] {block.args} is empty")
        entries, seen = [], set()
        for line, text in block.rows:
            model, _, description = text.partition(" ")
            if model in seen:
                self.fail(line, f"model {model} is listed twice")
            seen.add(model)
            entries.append((model, description.strip()))
        return entries

    # ------------------------------------------------------------------
    # Models
    # ------------------------------------------------------------------

    def model_start(self, block):
        name = block.args
        model = {"name": name, "line": block.line, "lines": {}, "subparameters": {}, "references": {},
                 "Rising Waveform": [], "Falling Waveform": [], "added": []}
        types = {kind.lower(): kind for kind in MODEL_TYPES}
        for line, text in block.rows:
            words = labelled(text)
            label = SUBPARAMETERS.get(normal(words[0]))
            if label is None:
                self.fail(line, f"unknown subparameter {words[0]} in [Model] {name}")
            if label in model["lines"]:
                self.fail(line, f"{label} appears twice in [Model] {name}")
            model["lines"][label] = line
            if label == "Model_type":
                if len(words) != 2 or words[1].lower() not in types:
                    self.fail(line, f"Model_type {' '.join(words[1:])} is not a type of the specification")
                model["model_type"] = types[words[1].lower()]
            elif label == "C_comp" or label in C_COMP_PARTS:
                model["subparameters"][label] = self.triple(line, words[1:], label)
            elif label in ("Polarity", "Enable"):
                if len(words) != 2:
                    self.fail(line, f"{label} needs one value")
                model["subparameters"][label] = words[1]
            else:
                if len(words) not in (2, 4):
                    self.fail(line, f"{label} needs one value, or typ, min and max")
                values = [self.number(line, word, allow_na=len(words) == 4 and position > 0)
                          for position, word in enumerate(words[1:])]
                model["subparameters"][label] = Triple(*(values[0] if entry is None else entry for entry in values)) \
                    if len(values) == 3 else values[0]
        if "model_type" not in model:
            self.fail(block.line, f"[Model] {name} has no Model_type")
        return model

    def model_part(self, model, block):
        title = block.title
        name = model["name"]
        if title in ("Rising Waveform", "Falling Waveform"):
            model[title].append(self.waveform(name, block))
            return
        if title in model or title in model["references"]:
            self.fail(block.line, f"[{title}] appears twice in [Model] {name}")
        model["lines"][title] = block.line
        if title in ("Temperature Range", "Voltage Range") or title in REFERENCES:
            self.unexpected(block)
            triple = self.triple(block.line, block.args.split(), f"[{title}]")
            if title in REFERENCES:
                model["references"][title] = triple
            else:
                model[title] = triple
        elif title == "Model Spec":
            model[title] = self.model_spec(name, block)
        elif title == "Ramp":
            model[title] = self.ramp(name, block)
        else:
            model[title] = self.table(name, block)

    def model_spec(self, name, block):
        if block.args:
            self.fail(block.line, "unexpected text after [Model Spec]")
        rows = {}
        for line, text in block.rows:
            words = text.split()
            label = SPEC_ROWS.get(normal(words[0]))
            if label is None:
                self.fail(line, f"unknown row {words[0]} in [Model Spec] of {name}")
            if label in rows:
                self.fail(line, f"{label} appears twice in [Model Spec] of {name}")
            rows[label] = self.triple(line, words[1:], label)
        return rows

    def table(self, name, block):
        if block.args:
            self.fail(block.line, f"unexpected text after [{block.title}]")
        if not block.rows:
            self.fail(block.line, f"[{block.title}] is empty")
        rows, lines = [], []
        for line, text in block.rows:
            words = text.split()
            if len(words) != 4:
                self.fail(line, f"[{block.title}] row needs 4 columns (voltage, typ, min, max), found {len(words)}")
            rows.append([self.number(line, words[0]), *(self.number(line, word, allow_na=True) for word in words[1:])])
            lines.append(line)

        # A table may be written from its highest voltage down
        voltage = np.array([row[0] for row in rows])
        steps = np.diff(voltage)
        if steps.size and np.all(steps < 0):
            rows, lines = rows[::-1], lines[::-1]
        elif np.any(steps <= 0):
            first = int(np.flatnonzero(steps <= 0)[0]) + 1
            self.fail(lines[first], f"[{block.title}] voltage {block.rows[first][1].split()[0]} does not increase")
        return IVTable([row[0] for row in rows], *self.filled(name, block.title, rows, lines))

    def filled(self, name, title, rows, lines):
        """typ, min and max of an I-V table, with each NA settled by the specification's rules.

        A min or max column of NA alone takes typ. An NA between numbers
        of its column is interpolated in voltage from its neighbours in
        that column, and a remark says so. Typical data, and a number at
        both ends of a column that has any, are required.
        """
        voltage = np.array([row[0] for row in rows], dtype=float)
        found, interpolated = [], []
        for position, column in enumerate(("typ", "min", "max"), 1):
            values = [row[position] for row in rows]
            known = [index for index, entry in enumerate(values) if entry is not None]
            if not known:
                if column == "typ":
                    self.fail(lines[0], f"[{title}] of {name} has no number in its typ column ({NA_PASSAGE})")
                self.na_columns.setdefault((name, title), set()).add(column)
                found.append(list(found[0]))
                continue
            for index in (0, len(values) - 1):
                if values[index] is None:
                    self.fail(lines[index], f"NA at the {'first' if index == 0 else 'last'} voltage point of the "
                                            f"{column} column of [{title}] ({NA_PASSAGE})")
            missing = [index for index, entry in enumerate(values) if entry is None]
            if missing:
                numbers = np.interp(voltage[missing], voltage[known], [values[index] for index in known])
                for index, number in zip(missing, numbers):
                    values[index] = float(number)
                interpolated.append(f"{column} at {', '.join(f'{voltage[index]:g}' for index in missing)} V")
            found.append(values)
        if interpolated:
            self.remarks.append(f"[{title}] of {name}: NA interpolated within its column from the neighbouring "
                                f"rows, {'; '.join(interpolated)}")
        return found

    def ramp(self, name, block):
        if block.args:
            self.fail(block.line, "unexpected text after [Ramp]")
        rows = {}
        for line, text in block.rows:
            words = labelled(text)
            label = RAMP_ROWS.get(normal(words[0]))
            if label is None:
                self.fail(line, f"unknown row {words[0]} in [Ramp] of {name}")
            if label in rows:
                self.fail(line, f"{label} appears twice in [Ramp] of {name}")
            if label == "R_load":
                if len(words) != 2:
                    self.fail(line, "R_load must be written as 'R_load = value'")
                rows[label] = self.number(line, words[1])
                continue
            if len(words) != 4:
                self.fail(line, f"{label} needs 3 columns (typ, min, max), found {len(words) - 1}")
            pairs = []
            for word in words[1:]:
                if word.upper() == "NA":
                    pairs.append(None)
                    continue
                parts = word.split("/")
                if len(parts) != 2:
                    self.fail(line, f"{label} entry {word!r} must be written as dv/dt")
                rise, time = (self.number(line, part) for part in parts)
                if not time > 0:
                    self.fail(line, f"{label} entry {word} has a time that is not positive")
                pairs.append((rise, time))
            if pairs[0] is None:
                self.fail(line, f"{label} needs a typ value")
            pairs = [pairs[0] if pair is None else pair for pair in pairs]
            rows[label] = (Triple(*(pair[0] for pair in pairs)), Triple(*(pair[1] for pair in pairs)))
        for label in ("dV/dt_r", "dV/dt_f"):
            if label not in rows:
                self.fail(block.line, f"[Ramp] of {name} has no {label}")
        (rising_dv, rising_dt), (falling_dv, falling_dt) = rows["dV/dt_r"], rows["dV/dt_f"]
        return Ramp(rising_dv, rising_dt, falling_dv, falling_dt, rows.get("R_load", 50.0))

    def waveform(self, name, block):
        title = block.title
        if block.args:
            self.fail(block.line, f"unexpected text after [{title}]")
        fixture, rows, lines = {}, [], []
        for line, text in block.rows:
            words = text.split()
            if not LEADING.match(words[0]):
                assignment = re.fullmatch(r"([^\s=]+)\s*=\s*(\S+)", text)
                label = FIXTURES.get(normal(assignment.group(1))) if assignment else None
                if label is None:
                    self.fail(line, f"unknown line in [{title}] of {name}")
                if rows:
                    self.fail(line, f"{label} after the table of [{title}] of {name}")
                if label in fixture:
                    self.fail(line, f"{label} appears twice in [{title}] of {name}")
                fixture[label] = self.number(line, assignment.group(2))
                continue
            if len(words) != 4:
                self.fail(line, f"[{title}] row needs 4 columns (time, typ, min, max), found {len(words)}")
            time = self.number(line, words[0])
            if rows and time <= rows[-1][0]:
                self.fail(line, f"[{title}] time {words[0]} does not increase")
            rows.append([time, *columns(self.triple(line, words[1:], f"[{title}] row"))])
            lines.append(line)

        for label in ("R_fixture", "V_fixture"):
            if label not in fixture:
                self.fail(block.line, f"[{title}] of {name} has no {label}")
        if not fixture["R_fixture"] > 0:
            self.fail(block.line, f"R_fixture of [{title}] of {name} must be a positive resistance")
        if not rows:
            self.fail(block.line, f"[{title}] of {name} has no table")
        typ = fixture["V_fixture"]
        levels = Triple(typ, fixture.get("V_fixture_min", typ), fixture.get("V_fixture_max", typ))
        extras = {label: amount for label, amount in fixture.items()
                  if label not in ("R_fixture", "V_fixture", "V_fixture_min", "V_fixture_max")}
        return Waveform(fixture["R_fixture"], levels, *zip(*rows), extras=extras)

    # ------------------------------------------------------------------
    # Model assembly
    # ------------------------------------------------------------------

    def model(self, model):
        name, kind = model["name"], model["model_type"]
        references = {REFERENCES[title]: triple for title, triple in model["references"].items()}
        voltage_range = model.get("Voltage Range")
        if voltage_range is None and kind not in ("Series", "Series_switch") and len(references) < 4:
            given = ", ".join(f"[{title}]" for title in model["references"]) or "none of the reference keywords"
            self.fail(model["line"], f"[Model] {name} has no [Voltage Range], and gives {given} "
                                     f"where all four references must stand in for it")

        subparameters = dict(model["subparameters"])
        c_comp = subparameters.pop("C_comp", None)
        parts = [columns(subparameters[part]) for part in C_COMP_PARTS if part in subparameters]
        if c_comp is None and parts:
            c_comp = Triple(*(sum(values) for values in zip(*parts)))
        enable = subparameters.get("Enable", "")
        vinl, vinh = subparameters.get("Vinl"), subparameters.get("Vinh")
        tables = [title for title, _ in IV_TABLES if title in model]
        absent = set.intersection(*(self.na_columns.get((name, title), set()) for title in tables)) \
            if tables else set()
        as_triple = (lambda entry: entry if entry is None or isinstance(entry, Triple)
                     else Triple(entry, entry, entry))
        return Model(
            name=name,
            model_type=kind,
            c_comp=c_comp,
            voltage_range=voltage_range,
            temperature_range=model.get("Temperature Range"),
            **{attribute: model.get(title) for title, attribute in IV_TABLES},
            enable=enable,
            vinl=as_triple(vinl),
            vinh=as_triple(vinh),
            ramp=model.get("Ramp"),
            rising=model["Rising Waveform"],
            falling=model["Falling Waveform"],
            references=references,
            subparameters={**{label: entry for label, entry in subparameters.items()
                              if label not in ("Enable", "Vinl", "Vinh")},
                           **({"Model Spec": model["Model Spec"]} if "Model Spec" in model else {}),
                           **({"Add Submodel": model["added"]} if model["added"] else {})},
            line=model["line"],
            absent_columns=tuple(column for column in ("min", "max") if column in absent),
        )


def read(path):
    return TolerantReader(path).read()
