"""Measurements of the brochop benches."""
