# load_reg, attempt 1

Tried: against the ff_hot leakage at 10 uA, operating points at ss_cold (1.65 V, 3 mA), ff_hot
(1.95 V, 10 uA and 3 mA) and tt over seven pairs of follower and pass sizes: M10 low-Vt at
W/L 2/0.5, 4/0.5, 4/1, 10/0.5, 10/1, 20/0.35, 20/0.5 and 40/0.35, with the pass at 2.4, 3.2, 4.0,
4.8 and 6.4 mm and L 0.15, 0.18 and 0.2 um. The pass at L 0.2 leaks 30 times less than at 0.15 um
but gives a quarter of the ss_cold current.

Figure: no pair kept the ff_hot output below 1.6 V at 10 uA while regulating at ss_cold and 3 mA;
the kept pair (M10 20/0.5, pass 3.2 mm at L 0.15) gives 199 mV of load regulation at ff_hot and
4.3 mV at worst elsewhere.

Run: dev operating points, 2026-12-23; then signoff run signoff/ldo.toml, 2026-12-23.

Next: a pull-up that takes VG to VIN - 0.1 V once VB runs out of range, as the first review asks.
