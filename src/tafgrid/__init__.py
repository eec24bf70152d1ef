"""Tafgrid: a compiler of RF and analog tiles for IHP SG13G2."""
__version__ = "0.1.0"
