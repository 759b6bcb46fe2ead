# ----------------------------------------------------------------------
# ibis    IBIS 5.0 models of the pad, writer and reader
# ----------------------------------------------------------------------

from .model import (DRIVER_TYPES, IV_TABLES, MAX_IV_ROWS, MAX_VT_ROWS, MODEL_TYPES, RECEIVER_TYPES, IbisFile, IVTable,
                    Model, Ramp, Triple, Waveform)
from .reader import IbisError, parse_number, read
from .writer import format_current, format_number, write

__all__ = [
    "DRIVER_TYPES", "IV_TABLES", "MAX_IV_ROWS", "MAX_VT_ROWS", "MODEL_TYPES", "RECEIVER_TYPES",
    "IbisFile", "IVTable", "Model", "Ramp", "Triple", "Waveform",
    "IbisError", "parse_number", "read", "format_current", "format_number", "write",
]
