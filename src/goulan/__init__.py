"""Goulan: sizing of SiGe HBT power-amplifier driver stages on IHP SG13G2."""
