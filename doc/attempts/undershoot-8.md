# undershoot, attempt 8

Tried: more of the CTEU at rest, about 4 uA out of MES (ME 24 um against MEB 132 um, MEN:MES
1:16 in 0.5/0.5 units, RS 1.7 kOhm), with the output re-centred by M8 at 16 um; then, to give back
the margin, M8's share of that rest current supplied from VIN by a mirrored source (three units
from a diode fed by an NB unit that conducts only once GB is up, so that start-up keeps MB4B's
pull), M8 at 6 um, and M10 doubled to 192 um for the floor at ss_cold; RZ 4.7 kOhm and CZ 38 pF.

Figure, schematic core, dev runs of the benches on private copies, 2026-12-24:

| variant | undershoot tt / ss_cold / ss_hot | worst margin (model) | what broke |
|---------|----------------------------------|----------------------|------------|
| 4 uA, RZ 5 kOhm | 238 mV at tt with M8 at 12 um (output 1.5076 V); ss corners not run | 29.7 deg with M8 at 16 um to re-centre | margin on slow silicon at 1.95 V |
| 4 uA, RZ 4.4 kOhm, CX 30 pF | 251 / 274 / 264 mV | 48.1 deg | loop gain at ss_cold 27.5 dB (model), PSR at DC 1-2 dB lower, output 1.5076 V at tt |
| M8's share sourced, M8 6 um, RZ 5 kOhm | 248 / 258 / 261 mV | 46.8 deg | loop gain at ss_cold 24.2 dB (bench) |
| the same with M10 192 um, RZ 4.7 kOhm | 252 / 235 / 267 mV | 52.2 deg | PSR at 100 kHz 21.4 dB on ff_hot, load regulation 7.7 mV at tt and 10.4 mV at ss_cold, start-up 22.1 us at ss_cold, 3 mA, the output 1.480-1.666 V over 30 samples at tt, AG 2.7 dB on ss_hot at 1.95 V and 10 uA |

Why it was not kept: the CTEU's rest current is carried by M8, whose gm sets both the margin at
the crossover and, where the VB sinks leave saturation at ss_cold and at 100 kHz, the loop gain;
taking M8's share away buys the margin with the loop gain, PSR and load regulation (design notes,
entry 37).
