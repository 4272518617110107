"""Golvec design calculations and measurements."""
