"""Measurement code of ullint: figures that a deck's own .meas can't make."""
