"""Measurement code of the jiaseg power-amplifier driver benches."""
