from .errors import (
    DeadBiasError,
    InputError,
    LoopSignError,
    MeasureError,
    OperatingPointError,
    SimulationError,
    UndecidedError,
)

__all__ = [
    "DeadBiasError",
    "InputError",
    "LoopSignError",
    "MeasureError",
    "OperatingPointError",
    "SimulationError",
    "UndecidedError",
]
