"""Measurement and budget code for the howlevelagc loop."""
