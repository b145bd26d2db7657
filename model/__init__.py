"""Purtick loop model and waveform measurements."""
