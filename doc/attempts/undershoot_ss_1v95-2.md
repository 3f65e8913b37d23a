# undershoot_ss_1v95, attempt 2

Tried: the same change as undershoot, attempt 5, which gives the circuit, the runs and the analysis;
this row holds the same step on slow silicon at 1.95 V input.

Figure (dev runs of the step, schematic core, 2026-12-23 unless stated): not run on slow silicon: the loop model's margin ruled it out at tt.
