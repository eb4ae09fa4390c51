"""Kalora production and characterisation code."""
