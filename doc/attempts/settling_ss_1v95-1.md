# settling_ss_1v95, attempt 1

Tried: the same change as settling, attempt 4, which gives the circuit, the runs and the analysis;
this row holds the same step on slow silicon at 1.95 V input.

Figure (dev runs of the step, schematic core, 2026-12-23 unless stated): 1.92 us at ss_cold, 2.40 us at ss_hot.
