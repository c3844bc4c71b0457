"""Measurement functions for the skamix ngspice benches."""

from .errors import MeasurementError

__all__ = ["MeasurementError"]
