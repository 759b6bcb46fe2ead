# ----------------------------------------------------------------------
# model.py     Data classes of an IBIS file
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

# I-V tables in file order, as (keyword, Model attribute)
IV_TABLES = (
    ("Pulldown",    "pulldown"),
    ("Pullup",      "pullup"),
    ("GND Clamp",   "gnd_clamp"),
    ("POWER Clamp", "power_clamp"),
)

MODEL_TYPES = ("3-state", "I/O", "Input", "I/O_open_drain")

# Receivers must give Vinl and Vinh and a 3-state driver must not. An
# I/O_open_drain model may give both or neither.
RECEIVER_TYPES = ("I/O", "Input")
DRIVER_TYPES   = ("3-state",)

ENABLES = ("Active-High", "Active-Low")

MAX_IV_ROWS = 100
MAX_VT_ROWS = 1000


@dataclass
class IVTable:
    voltage: np.ndarray     # V, increasing (Vcc - Vpad for [Pullup] and [POWER Clamp])
    typ: np.ndarray         # A, positive into the pad
    min: np.ndarray
    max: np.ndarray

    def __post_init__(self):
        for name in ("voltage", "typ", "min", "max"):
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))


@dataclass
class Triple:
    typ: float
    min: float
    max: float


@dataclass
class Waveform:
    r_fixture: float        # Ohm
    v_fixture: Triple       # V, V_fixture, V_fixture_min and V_fixture_max
    time: np.ndarray        # s, increasing from 0, shared by the three columns
    typ: np.ndarray         # V at the pad
    min: np.ndarray
    max: np.ndarray
    extras: dict = field(default_factory=dict)     # C_fixture, L_fixture and the _dut values of a foreign file

    def __post_init__(self):
        for name in ("time", "typ", "min", "max"):
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))


@dataclass
class Ramp:
    rising_dv: Triple       # V, 60 % of the swing, 20 to 80 %
    rising_dt: Triple       # s
    falling_dv: Triple
    falling_dt: Triple
    r_load: float = 50.0    # Ohm


@dataclass
class Model:
    name: str
    model_type: str
    c_comp: Triple              # F
    voltage_range: Triple       # V, Vcc of each column
    temperature_range: Triple   # C
    pulldown: IVTable | None
    pullup: IVTable | None
    gnd_clamp: IVTable | None
    power_clamp: IVTable | None
    corners: Triple | None = None   # corner name of each column
    description: str = ""           # [Model Selector] text, model_type if empty
    enable: str = ""                # Enable subparameter, Active-High or Active-Low; none if empty
    vinl: Triple | None = None      # V, input low threshold of each column
    vinh: Triple | None = None      # V, input high threshold of each column
    ramp: Ramp | None = None
    rising: list = field(default_factory=list)     # [Rising Waveform] tables in file order
    falling: list = field(default_factory=list)    # [Falling Waveform] tables in file order
    references: dict = field(default_factory=dict)     # rail keywords of a foreign file, by table attribute
    subparameters: dict = field(default_factory=dict)  # other [Model] subparameters of a foreign file, as text
    line: int = 0                                       # line of [Model] in a foreign file
    absent_columns: tuple = ()      # min or max columns of a foreign file given as NA in every I-V table


@dataclass
class IbisFile:
    file_name: str
    file_rev: str
    source: str
    notes: list[str]
    component: str
    manufacturer: str
    selector: str
    models: list[Model]
