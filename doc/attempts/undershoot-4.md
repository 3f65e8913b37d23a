# undershoot, attempt 4

Tried: the CTEU of the plan's section 7 in place of the transient sink MTS and the fixed sink
MB4B (design notes, entry 26), first with ME and its bias diode MEB sourced from VIN. ME (12/1,
pfet_01v8_lvt) has its gate GE coupled from VSNS by CE (1 pF) and held near cut-off on MEB's
diode (48/1 at 1.1 uA) through RE (500 kOhm); RS (2.5 kOhm) degenerates it and MEN:MES mirrors it
1:8 into VB, about 3 uA at rest. CZ went to 35 pF to hold the margin (entry 29).

Figure, schematic core, dev runs of the step (ngspice, one thread), 2026-12-23:

| corner | undershoot | settling | step_peak | input peak |
|--------|-----------|----------|-----------|------------|
| tt | 317 mV | 1.79 us | 1.791 V | 3.48 mA |
| ss_cold | 302 mV | 1.96 us | 1.648 V | 3.25 mA |
| ss_hot | 350 mV | 2.29 us | 1.648 V | 3.75 mA |
| ff_cold | 277 mV | 1.43 us | 1.779 V | 3.34 mA |
| ss_cold, 1.95 V | 262 mV | 1.92 us | 1.928 V | 3.69 mA |
| ss_hot, 1.95 V | 340 mV | 2.40 us | 1.938 V | 4.05 mA |

The step has one dip and no relaxation cycle (the input current stays under 4.1 mA against
13.5 mA with MTS), but its depth is that of the transient sink's (315 mV at tt on the same
schematic). The CTEU's current rises about e-fold per 62 mV of dip, so at 150 mV it gives about
30 uA against the 90 uA that RZ needs for VB's swing in 40 ns; more at rest costs margin
(attempt 5). Not kept as drawn: from VIN it cost 7 dB of PSR at DC and 14 dB at 100 kHz (entry 27).

Next: ME referred to VDDEA (attempt 6).
