# undershoot, attempt 9

Tried: a CTEU that is near off at rest, so that its reach in a dip does not come with a
transconductance at rest. Two forms on private copies of the schematic core:
- a dead zone: a fixed NB sink at EN that takes ME's first 1-2 uA, so that MEN conducts only the
  excess (MEN:MES 1:4 to 1:24, ME at four or five fingers of 12 um, one or two NB units at EN);
- an expanding mirror: MEN with a res_high_po resistor in its source (about 9, 17 and 33 kOhm),
  so that MES's share grows with the current (N times exp(I R / n Ut)).

Figure, schematic core, dev runs of the step, 2026-12-24:

| variant | undershoot tt / ss_hot | input peak | second dip |
|---------|------------------------|------------|------------|
| dead zone, 1:8, MEN at 0.4 uA at rest | 202 mV / - | 3.2 mA | 51 mV; loop model 20.9 deg at ss_cold, 1.95 V |
| dead zone, 1:16, MEN at 0.15 uA | 163 mV / - | 4.4 mA | 40 mV; loop model 8.1 deg |
| dead zone, 1:16, MEN off at rest | 191-209 mV / - | 6.6-6.8 mA | 178-204 mV |
| dead zone, 1:24, MEN off at rest | 229 mV / - | 17.5 mA | 193 mV |
| expanding mirror, 9 kOhm | 226 / 237 mV | 5.1-5.9 mA | 67 mV; CTEU loop -15 and -24 deg (model, tt and ss_cold 1.95 V) |
| expanding mirror, 17 kOhm | 220 / 227 mV | 6.4-7.9 mA | 212 mV |
| expanding mirror, 33 kOhm | 202 / 213 mV | 8.3-11.0 mA | 187 mV |

Why it was not kept: with MEN at a standing current the small-signal gain at rest is still N
times ME's gm, and EN's pole then sits inside the main loop; with MEN off, EN must first charge
to MEN's threshold, and the lag makes the step relax (the second dip and the input peak, review
W2). The expanding mirror raises the CTEU's gain at the dip's bottom, where its own loop already
has too little margin (design notes, entry 38).
