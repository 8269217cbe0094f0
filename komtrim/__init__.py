"""Measurement, trim and simulation support for the Komtrim setpoint DAC."""
