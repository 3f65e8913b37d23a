# step_peak_ss_1v95, attempt 3

Tried: the same change as step_peak, attempt 3, which gives the circuit, the runs and the analysis;
this row holds the same step on slow silicon at 1.95 V input.

Figure (dev runs of the step, schematic core, 2026-12-23 unless stated): 1.928 V at ss_cold, 1.938 V at ss_hot with the CTEU alone (undershoot, attempts 4 and 6).
