# model_undershoot, attempt 1

Tried: the same change as undershoot, attempt 4, which gives the circuit, the runs and the
analysis. The Verilog-A model is fitted to the circuit at each corner and is held to it by the
model_agreement row, so its undershoot moves with the circuit's; no change to the model alone
may lower it.

Figure: the circuit's, in undershoot, attempt 4; the model was refitted only for the drawn design (attempt 3).
