# Coarse codes from which tests/test_rules.py starts the trim at each crossing, copied from the run of
# `python3 -m rigyro.rules crossings` on build/spice/vco.spice that wrote doc/vco_rules.md; ff_wcs_85 found no
# settled oscillation there, so it starts at the middle code, where that search began. A stale code costs the
# whole search, not a wrong code.
ff_bcs_85 = 0
ff_wcs_85 = 8
ss_bcs_0 = 4
ss_wcs_0 = 5
