# phase_margin, attempt 1

Tried: compensation of the first cut by scanning a Miller capacitor CM from VSNS to VB (1, 2, 5,
10, 20, 40 and 60 pF, with and without a series resistor of 10 kOhm or 30 kOhm) against a
capacitor CX from XD to ground (0, 0.2, 1, 3, 5 and 10 pF), with Tian runs at 10 uA, 100 uA,
1 mA and 3 mA at the typical corner. A series resistor made every case worse. CM 60 pF with CX
10 pF was the best pair and was kept.

Figure: 35.6 deg worst measured (ss_cold, 300 uA); 58.6 deg at tt and 3 mA; not defined at 10 uA,
where the loop broken at VSNS has T < 0 at DC (design notes, entry 6).

Run: dev Tian scans at tt, 2026-12-23; then signoff run signoff/ldo.toml, 2026-12-23.

Next: a low-gain VB node with bias that follows the load, so that the fast path needs no 60 pF.
