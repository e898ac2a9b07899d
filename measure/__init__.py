"""Diamble measurement code."""
