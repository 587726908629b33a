"""Measurement code for the Curkey benches."""
