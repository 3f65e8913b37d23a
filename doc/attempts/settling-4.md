# settling, attempt 4

Tried: the CTEU from VIN in place of the transient sink (undershoot, attempt 4, which gives the
circuit and the runs).

Figure, schematic core, dev runs of the step, 2026-12-23: settling 1.79 us at tt, 1.96 us at
ss_cold, 2.29 us at ss_hot, 1.43 us at ff_cold, 1.92 and 2.40 us on slow silicon at 1.95 V
(ss_cold, ss_hot). The transient sink's 1.19 us at tt came with four or five relaxation cycles;
these come from one dip with no ringing after the first 100 ns, and are set by the recovery after
it. Not kept as drawn, for the supply rows (design notes, entry 27).
