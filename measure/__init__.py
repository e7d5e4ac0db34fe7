"""Measurements on the data that the benches write."""
