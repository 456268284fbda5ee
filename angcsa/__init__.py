"""Measurement, trim and noise procedures for the angcsa readout channel."""
