"""Checks and generators that work on drawn layout."""
