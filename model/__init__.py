"""Purtick loop model."""
