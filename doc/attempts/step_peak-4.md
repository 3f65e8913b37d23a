# step_peak, attempt 4

Tried: the plan's release element (review Y5), pr_release: two replicas of M8 (one of its 6/1
fingers each, in M8's row), one held by RR CR (5 us) as the level that MNS sinks at 1.5 times,
the other compared with it; the excess through three mirrors (1:4, 1:4, 1:32) into an NMOS shunt
of 192 units of 0.5/0.6 at the output, with a start-up hold-off (design notes, entries 48-51).
Off at rest: at most 0.77 nA from 10 uA to 3 mA at every corner and at 1.65, 1.8 and 1.95 V
(operating points of the schematic), 15 pA on the iq bench at tt.

Figure, `signoff sim signoff/ldo.toml load_step --corner C`, 2026-12-24:

| corner | schematic core | core extracted |
|--------|----------------|----------------|
| tt | 1.572 V | 1.592 V |
| ss_cold | 1.553 V | - |
| ss_hot | 1.573 V | - |
| ff_cold | 1.556 V | - |
| ff_hot | 1.623 V | 1.644 V |
| ss_hot, 1.95 V | 1.590 V | 1.611 V |

Over 30 mismatch samples (schematic core, `--samples 30`): 1.545-1.589 V at tt and 1.561-1.609 V
on ss_hot at 1.95 V, where one sample is above 1.6 V. The quiescent current at tt rose from 20.7
to 28.3 uA, of which the replicas take 6.4 uA. Before the block the release peaked at 1.789 V
at tt and 1.893 V at ff_hot (signoff/pending of the last sign-off run).

Why the row is still missed at ff_hot: there the ceiling shunt holds M8's Vsd at about 0.28 V,
so when the load falls M8's current, and with it the replicas', rises more slowly; the shunt
fires 55 ns after the edge against 35 ns at tt and then holds the output near 1.60 V for 300 ns
(schematic, copy of the load-step deck with the release's nodes saved). The drawn core adds
about 20 mV at every corner through RLK's and RLM's wiring (design notes, entry 59).
