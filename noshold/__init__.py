"""Measurements, trim and model of noshold."""
