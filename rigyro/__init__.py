"""rigyro: gyrator-C floating active inductors on IHP SG13G2."""
