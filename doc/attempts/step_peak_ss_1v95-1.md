# step_peak_ss_1v95, attempt 1

Tried: the same change as step_peak, attempt 1, which gives the circuit, the runs and the analysis;
this row holds the same step on slow silicon at 1.95 V input.

Figure (dev runs of the step, schematic core, 2026-12-23 unless stated): not run at 1.95 V; the release pull-up's margin on slow silicon at 1.95 V and 1 mA read 35.6 deg in the model with the smallest mirror.
