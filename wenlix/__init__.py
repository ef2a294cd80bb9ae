"""Wenlix clock multiplier: bench support and measurements."""
