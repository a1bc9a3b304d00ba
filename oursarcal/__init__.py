"""Measurements and model of the oursarcal converter."""
