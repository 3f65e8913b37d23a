# settling, attempt 2

Tried: a lead capacitor across the divider's upper half, 0.13 pF of MIM (8 x 8 um) from VSNS to
VFB, to cancel the 15-20 ns lag that the divider puts on VFB in a step (undershoot, attempt 3).
The model gives it 3.6 deg more margin at tt (58.6 against 55.0 deg at 10 uA) and changes no PSR
figure. A smaller one (5 x 5 um) did less at tt (390 against 373 mV, extracted). The transient
sink is as it was.

Figure, core extracted:

| corner | undershoot | settling | first cut |
|--------|-----------|----------|-----------|
| tt | 373 mV | 1.88 us | 428 mV, 1.87 us |
| ss_cold | 291 mV | 2.17 us | 339 mV, 2.16 us |
| ss_hot | 644 mV | 2.03 us | 550 mV, 2.18 us |
| ff_cold | 332 mV | 1.60 us | 381 mV, 1.71 us |

The amplifier now starts earlier, but the sink still acts in pulses and the output still rings for
0.7 us, so settling is unchanged. At ss_hot the deepest dip is not the first. The sink's pulses
stop 0.4 us after the step with CZ still charged, MB4's 5 uA alone then discharges it, and the
output sinks to 0.86 V at 0.64 us. The first cut's 550 mV there is the same second droop (0.96 V
at 0.63 us, with VDDEA down to 1.13 V).

Run: dev runs of the load step with the extracted core of `make gds` (ngspice, one thread, the
kit's corner files as the sign-off writes them), 2026-12-23.

Next: the ringing ends when CZ has lost its charge, so less charge (attempt 3).
