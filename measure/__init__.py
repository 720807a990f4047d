# ------------------------------------------------------------------------------
# __init__.py
# Edge, loop and array measurements from ngspice waveforms
# ------------------------------------------------------------------------------
# Times are in seconds, voltages in volts and powers in watts. Scripts convert
# to ps, ns and mW only when they print.


class MeasureError(ValueError):
    """Raised for an input that cannot give a measurement."""


from .waveform import average, average_power, column_key, read_wrdata  # noqa: E402
from .edges import crossings  # noqa: E402
from .detector import detector_errors, hold, settle, spur, start_error, worst_spur  # noqa: E402
from .core_phases import beta, mean_offsets, skew  # noqa: E402

__all__ = [
    "MeasureError",
    "average", "average_power", "column_key", "read_wrdata",
    "crossings",
    "detector_errors", "hold", "settle", "spur", "start_error", "worst_spur",
    "beta", "mean_offsets", "skew",
]
