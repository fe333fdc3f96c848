# Coarse codes from which tests/test_rules.py starts the trim at each crossing, copied from the run of
# `python3 -m rigyro.rules crossings` on build/spice/vco.spice that wrote doc/vco_rules.md. A stale code
# costs the whole search, not a wrong code.
ff_bcs_85 = 3
ff_wcs_85 = 3
ss_bcs_0 = 6
ss_wcs_0 = 7
