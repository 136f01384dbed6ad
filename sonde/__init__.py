"""Measurements of the sonde-ram macro."""
