"""Measurement code and behavioural model of the frequency-locked loop."""
