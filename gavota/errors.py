class MeasurementError(ValueError):
    """A measurement that cannot be made from the data it was given."""


class RawFileError(MeasurementError):
    """A raw file that is missing, truncated, garbled or lacks a trace."""
