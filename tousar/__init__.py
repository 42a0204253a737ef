"""Measurement and model code of the Tousar SAR ADC."""
