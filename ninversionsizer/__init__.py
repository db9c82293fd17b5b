"""Sizing of weak- and moderate-inversion RF blocks on IHP SG13G2."""
