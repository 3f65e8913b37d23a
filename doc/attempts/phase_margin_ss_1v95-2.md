# phase_margin_ss_1v95, attempt 2

Tried: the other compensation elements, one at a time, with CZ at 25 pF and the CTEU referred to
VIN: CC at 2 and 6 pF, RZ at 4 and 6.5 kOhm, RZ 6.5 kOhm with CZ 35 pF.

Figure, model/loop.py on dev operating points of the schematic, 2026-12-23, worst over 10 uA to
3 mA (ss_cold / ss_hot at 1.95 V): CC 2 pF 39.6 / 39.6 deg, CC 6 pF 41.4 / 40.4 deg, RZ 4 kOhm
38.1 / 37.2 deg, RZ 6.5 kOhm 37.1 / 36.4 deg, RZ 6.5 kOhm with CZ 35 pF 37.7 / 37.9 deg. None
reaches 45 deg.
