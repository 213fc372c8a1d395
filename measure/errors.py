class MeasureError(Exception):
    """Base of every failure raised by the measurement library."""


class InputError(MeasureError):
    """Missing, empty, malformed or non-finite input."""


class UndecidedError(MeasureError):
    """The data is readable but cannot decide the result."""


class SimulationError(MeasureError):
    """The simulator log reports a failed or aborted analysis."""


class OperatingPointError(SimulationError):
    """The operating point did not come from the ordinary DC path."""


class DeadBiasError(MeasureError):
    """A bias current is too low for the measurement to mean anything."""


class LoopSignError(MeasureError):
    """The loop gain has the wrong sign at mid-band."""
