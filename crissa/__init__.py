"""Crissa bench and measurement code."""
