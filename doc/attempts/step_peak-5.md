# step_peak, attempt 5

Tried, on the design of attempt 4 with the core extracted: the passives beside the shunts that
the layout does not fix, to see whether the hand-over between the release shunt and the
ceiling shunt sets the peak at ff_hot and on ss_hot at 1.95 V. CX at 20, 30 and 40 pF; NSH's
capacitor at 0.45, 1.25 and 2.5 pF.

Figure, `signoff sim signoff/ldo.toml load_step` on private copies of the drawn design with the
core extracted (`make gds` in each), 2026-12-24:

| change | ss_hot, 1.95 V | ff_hot |
|--------|----------------|--------|
| none (CX 40 pF, NSH 2.5 pF) | 1.611 V | 1.644 V |
| CX 30 pF | 1.611 V | - |
| CX 20 pF | 1.610 V | - |
| NSH 1.25 pF | - | 1.644 V |
| NSH 0.45 pF | - | 1.644 V |

Why it did not help: the peak comes before either node moves; it is the release shunt's own
onset, about 55 ns after the edge at ff_hot, that sets it (attempt 4).
