# phase_margin_ss_1v95, attempt 1

Tried: CZ at 30 and 35 pF with the CTEU in place (design notes, entry 29). The transient sink's
design held 53.97 and 53.17 deg here (the loop bench then split the pull-up diode; about 46.6 deg
with it whole, review finding W6).

Figure, model/loop.py on dev operating points of the schematic, 2026-12-23, worst over 10 uA to
3 mA: 41.8 and 42.4 deg at ss_cold (3 mA), 41.0 and 42.3 deg at ss_hot (1 mA), with the CTEU
referred to VIN. CZ lifts the light-load margin, which is not where this row is missed: at 1-3 mA
on slow silicon at 1.95 V the pass is saturated, its output pole low, and the CTEU's
transconductance at rest adds to M8's at VB. CZ 35 pF was kept for the locked corners.
