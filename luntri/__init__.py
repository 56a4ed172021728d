"""Measurement and post-processing for the luntri triangular-current carrier."""
