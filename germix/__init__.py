"""germix, a folded switching mixer on IHP SG13G2."""
