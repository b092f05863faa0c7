"""Correlation receiver channel: pulses, measurements, the trim search and kit access."""
