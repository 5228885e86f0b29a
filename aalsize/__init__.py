"""Sizing, netlists, layout and extraction of RF blocks on IHP SG13G2."""
