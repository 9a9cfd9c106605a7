"""Measurements of the Amrova LNA from ngspice raw files."""

from amrova.errors import MeasureError

__all__ = ["MeasureError"]
