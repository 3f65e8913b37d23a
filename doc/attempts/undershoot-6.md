# undershoot, attempt 6

Tried: the CTEU of attempt 4 with ME, MEB and RS referred to VDDEA, as M7 is, so that the
supply's ripple does not reach ME's gate-source voltage. With CF at 50 pF the output fell a
second time, deeper, 0.43 us after the edge (379 mV at tt, settling 4.56 us): VDDEA followed the
dip through RF CF and the CTEU let go before CZ had discharged (design notes, entry 28). CF went to
100 pF (RF CF 1.1 us). With two units of MB4B back for start-up (design notes, entry 33) this
is the drawn design.

Figure, schematic core, dev runs of the step, 2026-12-23 (the sign-off's extracted figures are in
signoff/pending):

| corner | undershoot | settling | step_peak | input peak |
|--------|-----------|----------|-----------|------------|
| tt | 329 mV | 2.47 us | 1.790 V | 3.37 mA |
| ss_cold | 323 mV | 2.80 us | 1.647 V | 3.20 mA |
| ss_hot | 359 mV | 3.04 us | 1.648 V | 3.68 mA |
| ff_cold | 289 mV | 2.06 us | 1.774 V | 3.30 mA |
| ff_hot | 379 mV from 1.764 V | 2.79 us | 1.888 V | 3.27 mA |
| ss_cold, 1.95 V | 275 mV | 2.46 us | 1.927 V | 3.64 mA |
| ss_hot, 1.95 V | 351 mV | 2.99 us | 1.937 V | 4.01 mA |

PSR at 1.8 V and 3 mA reads 43.2-44.0 dB at DC and 27.0-31.9 dB at 100 kHz (schematic psr deck),
and the model's worst margin over the locked corners is 48.4 deg (ss_cold, 1 mA; with the MB4B
unit that start-up needs, design notes entry 33).

Why the row stays out of reach on this loop: the first 50 ns of the dip are set by how fast VB
can fall 0.46 V through RZ, which takes about 90 uA; a sink that gives that at a 150 mV error and
is off at rest needs a gain stage before an exponential device (a 100 mV error through e-fold per
36-62 mV gives only 5-16 times the rest current), and every device tried that conducts at rest
with that gm spent the margin (attempt 5). After the dip the output rises on a plateau while CZ
discharges and the amplifier recovers from saturation (settling, attempt 6).
