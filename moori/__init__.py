"""Moori 16 Gb/s NRZ receiver slice: design scripts, benches and measurements."""
