# settling_ss_1v95, attempt 3

Tried: the same change as settling, attempt 6, which gives the circuit, the runs and the analysis;
this row holds the same step on slow silicon at 1.95 V input.

Figure (dev runs of the step, schematic core, 2026-12-23 unless stated): 2.46 us at ss_cold, 2.99 us at ss_hot.
