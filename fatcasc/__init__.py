"""Sizing of IHP SG13G2 broadband receiver front ends."""
