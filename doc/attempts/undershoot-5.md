# undershoot, attempt 5

Tried: a stronger CTEU. Its rest current was scaled with M8's width, so that M8 keeps its
current density and the amplifier its balance: ME 24, 36 and 48 um with M8 24/1, 36/1 and 48/1
(MES then 6-12 uA at rest). With ME alone at 24 um and M8 at 12 um the output moved 20 mV at
light load, because the larger fixed sink lowers VSET. The release pull-up of the step_peak
attempts was in place.

Figure, schematic core, tt, dev runs of the step, 2026-12-23; margin from model/loop.py on the
same operating points:

| ME, M8 | undershoot | settling | step_peak | worst margin |
|--------|-----------|----------|-----------|--------------|
| 12, 12 (attempt 4 with the pull-up) | 305 mV | 1.55 us | 1.642 V | 27.9 deg, 300 uA |
| 24, 24 | 238 mV | 1.37 us | 1.620 V | |
| 36, 36 | 204 mV | 1.22 us | 1.612 V | |
| 48, 48 | 181 mV | 1.07 us | 1.608 V | 5.7 deg, 300 uA |

This meets the undershoot row at tt and nearly the settling row, and it has no loop: M8's gm
and the CTEU's both grow with the rest current, so the crossover moves into the output and gate
poles (design notes, entry 29). Not kept.

Next: the CTEU at its first size, referred to VDDEA (attempt 6).
