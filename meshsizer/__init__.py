"""Sizing, netlisting and tiling of the dsm2 delta-sigma modulator on IHP SG13G2."""
