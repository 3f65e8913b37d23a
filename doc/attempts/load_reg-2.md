# load_reg, attempt 2

Tried: the VG ceiling at ff_hot, 1.95 V and 10 uA (R11), with the follower at 96/0.5 low-Vt and
its current following the load. Operating points at ff_hot show VB 1.626 V, VG 1.677 V and the
output 1.707 V: the follower keeps only 52 mV of Vsg at 2 uA, so VG cannot rise far above VSNS.
A pass of less leakage per unit of drive was tried: one 20 um cell leaks 568 nA at L 0.15 and
46 nA at L 0.18 (ff, 85 C, Vsg 0.25 V), and drives 16.7 uA and 7.3 uA at ss_cold (Vsg 0.95 V,
Vsd 0.15 V). A 396-cell pass at L 0.18 was run at ff_hot and ss_cold.

Figure: with the L 0.18 pass, load regulation at ff_hot was 196 mV (against 273 mV at L 0.15), and
the margin at ss_cold fell to 23 deg from the 2.6 times larger gate. The L 0.15 pass was kept: at
the ceiling even the L 0.18 pass would leak about 0.7 mA. Every other corner is at 4.4 mV or less.

Run: operating points by model/extract.py and `signoff sim signoff/ldo.toml load_reg|loop
--corner ff_hot|ss_cold`, 2026-12-23, and the sign-off run named in the README.

Next: the follower's level shift spans 0.05 V (ff_hot) to 0.58 V (ss_cold) while VG must span
0.7 to 1.75 V, so a single device cannot serve. An output sink that conducts only with VB within
about 0.1 V of VSNS, or a second gate drive that lifts VG past VB there, is the next try.
