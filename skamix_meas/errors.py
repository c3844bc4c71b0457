"""The one error type of skamix_meas."""


class MeasurementError(ValueError):
    """A measurement input is missing, garbled or does not cover what was asked."""
