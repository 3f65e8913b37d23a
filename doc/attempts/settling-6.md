# settling, attempt 6

Tried: the CTEU referred to VDDEA, with CF at 50 and then 100 pF (undershoot, attempt 6, which
gives the runs), and RF at 8 kOhm with CF at 100 pF.

Figure, schematic core, tt, dev runs, 2026-12-23: 4.56 us with CF 50 pF (a second, deeper dip at
0.43 us), 2.47 us with CF 100 pF (the drawn design; 2.06-3.04 us over the other corners), 4.58 us
with RF 8 kOhm, where VDDEA again follows the dip too soon.

Reading the drawn design's step at tt node by node: after the first 100 ns VB is within 60 mV of
its heavy-load level and the input current at 3.1 mA, but the output sits 300 mV low and rises
on a plateau for about 1.8 us. VSET is at 1.3-1.45 V (the amplifier saturated by the dip), so M8
is cut off; VDDEA has followed the output down by 150 mV, so the CTEU is back near its rest
current; CZ's 16 pC then leaves through MB4A's copy of M7 and MES, about 9 uA net, and the output
rises on the pass's small excess. The plateau ends when the amplifier leaves saturation. A VSET
clamp against a replica of M8 (design notes, entry 30) cannot keep M8 on while VSNS itself is
300 mV down, so it does not shorten this.

Why the row stays out of reach on this loop: the recovery needs CZ discharged in well under 1 us,
about 20 uA more at VB for the whole plateau, from an element that is off at rest; the elements
tried that give it conduct at rest and spend the margin (entry 29).
