"""Aged timing views of ASAP7 sequential cells."""
