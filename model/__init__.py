"""Kauri lane model."""
