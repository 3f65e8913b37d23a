# phase_margin_ss_1v95, attempt 3

Tried: less of the CTEU's coupling: CE at 0.5 pF, and CE removed (1e-18 F in the model), which
shows what the CTEU costs here.

Figure, model/loop.py, ss_cold at 1.95 V and 3 mA, 2026-12-23: 36.4 deg with the drawn design
(CTEU on VDDEA, CZ 35 pF), 42.9 deg with CE removed, 40.8 deg with CE removed and CZ at 25 pF; CE
0.5 pF gave 41.5-42.1 deg with the CTEU on VIN. The loop bench of the sign-off run that
signoff/pending names reads 36.7 deg there (gate break; 38.3 deg at VSNS) and 37.0 deg at ss_hot
and 1 mA.

Why the row stays out of reach with this CTEU: at rest ME carries about 0.4 uA and MES 3 uA, so
the CTEU adds a transconductance from VSNS to VB of the order of M8's; on slow silicon at 1.95 V
and 1-3 mA that moves the crossover past the point where the gate and output poles leave 45 deg,
and even without it the loop holds 42.9 deg. The undershoot needs more of the CTEU, not less
(undershoot, attempts 4-6). A CTEU that is off at rest needs a gain stage before its exponential
device, which is the open design question of the step rows.
