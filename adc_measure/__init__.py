"""Measurements of the column ADC's benches."""
