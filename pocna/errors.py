# ------------------------------------------------------------------------------
# errors.py: exceptions of the measurement package
# ------------------------------------------------------------------------------


class MeasurementError(ValueError):
    """Input that cannot give a trustworthy figure."""


class WrdataError(MeasurementError):
    """A wrdata file that is missing, empty or garbled."""
