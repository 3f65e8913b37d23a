# step_peak_ss_1v95, attempt 2

Tried: the same change as step_peak, attempt 2, which gives the circuit, the runs and the analysis;
this row holds the same step on slow silicon at 1.95 V input.

Figure (dev runs of the step, schematic core, 2026-12-23 unless stated): see the margin above; the peak at 1.95 V without it is 1.927 V at ss_cold and 1.937 V at ss_hot.
