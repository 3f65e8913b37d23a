# undershoot, attempt 7

Tried: the CTEU to the plan's measured budget at its old rest current, with the margin on slow
silicon at 1.95 V repaired first (design notes, entries 35 and 36). MEN:MES 1:16 in units of
1/0.5, ME 24 um against MEB's 192 um so that ME rests near 0.17 uA deep in weak inversion, RS
1.7 kOhm, with RZ 4.4 kOhm and CX 30 pF. Variants of the same family: units of 0.5/0.5, 1/0.7,
1/1 and 2/0.5; RS 1.7, 2.5, 4 and 6 kOhm; ME 12 and 24 um against MEB 96-192 um.

Figure, schematic core, `signoff sim signoff/ldo.toml load_step --corner C --schematic` on the
drawn design, 2026-12-24 (the sign-off's extracted figures are in signoff/pending):

| corner | undershoot | settling | VDDEA's sag at 0.5 us | second dip |
|--------|-----------|----------|------------------------|------------|
| tt | 276 mV | 2.30 us | 86 mV | 69 mV |
| ss_cold | 270 mV | 2.43 us | 75 mV | 55 mV |
| ss_hot | 295 mV | 3.04 us | 78 mV | 6 mV |
| ff_cold | 251 mV | 1.79 us | 94 mV | 5 mV |
| ff_hot | 307 mV from the VG ceiling | 4.56 us | 111 mV | 0 |
| ss_cold, 1.95 V | 240 mV | 2.49 us | 64 mV | 62 mV |
| ss_hot, 1.95 V | 289 mV | 3.04 us | 72 mV | 98 mV |

The variants at tt and ss_hot: 1/0.7 units 290 and 308 mV; 1/1 units at attempt 8's rest current of 4 uA
267 and 291 mV, with a second dip of 287 mV and 6.5 mA from the input on ss_hot; RS 2.5, 4 and 6 kOhm 282, 291 and 306 mV at tt.
The loop model gives 47.0 deg at ss_cold, 1.95 V, 3 mA, and the CTEU's own loop (M8 and M1 off,
the CTEU at 10 and 25 times rest) 47.5 and 26.9 deg at tt, 35.9 and 19.5 deg on ss_cold at 1.95 V.

Why the row stays unmet on this loop: at the same rest current the faster mirror took 59 mV off
the dip at tt, and the rest current, which sets the CTEU's reach, is held by the margin rows and
by M8's share of the DC gain (attempts 8 and 9). At the dip's bottom the CTEU's own loop rings
(design notes, entry 38), and on slow silicon at 85 C the exponential is 20 % shallower per mV.
