# startup_peak, attempt 3

Tried: the third attempt at the VG ceiling (load regulation, attempt 3): an output sink that
conducts only at the ceiling, and a second gate drive that lifts VG past VB, judged on operating
points at ff_hot over loads of 10 uA to 1 mA.

Figure: the sink would have to carry about 1.5 mA at ff_hot and 10 uA, and the second drive
cannot win against the follower, which conducts at zero Vsg there; neither was built. The
start-up at ff_hot and 10 uA still ends at 1.775 V, so the row has no figure there; the worst of
the rest is in signoff/pending.

Run: dev operating points of pr_ldo at ff_hot and 1.95 V, 10 uA to 1 mA, 2026-12-23.
