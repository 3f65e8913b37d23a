# startup_peak, attempt 2

Tried: the second attempt at the VG ceiling (load regulation, attempt 2): a pass of less leakage
per unit of drive, 396 cells at L 0.18 um, run at ff_hot and ss_cold.

Figure: the ff_hot output at 10 uA stayed near 1.70 V (196 mV of load regulation), above the
row's bound, and the margin at ss_cold fell to 23 deg, so the variant was not kept and the
start-up bench was not run on it. The kept design's start-up at ff_hot and 10 uA ends at
1.775 V (the sign-off run named in the README).

Run: `signoff sim signoff/ldo.toml load_reg|loop --corner ff_hot|ss_cold`, 2026-12-23.
