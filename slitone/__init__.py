"""Slitone measurement and estimate code."""
