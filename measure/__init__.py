"""Measurements of simulated waveforms: edges, frequency and phase error, records."""
