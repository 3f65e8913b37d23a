# step_peak, attempt 2

Tried: the pull-up of attempt 1 at a smaller gain, to give back the margin: MUP at 8 and 16 um
(a mirror of 4 and 8), and MU at 1 um.

Figure, tt, dev runs, 2026-12-23: step_peak 1.694 V (MUP 8 um), 1.671 V (16 um), 1.702 V (MU 1 um).
The model's worst margin: 47.9, 44.9 and 45.7 deg at 300 uA at tt; with MUP 8 um it is 46.7 deg
at ss_hot and 35.6 deg on slow silicon at 1.95 V and 1 mA. Not kept: the peak stays 90-100 mV
over the row, and the slow-silicon margin row loses 6 deg more.
