# model_undershoot, attempt 3

Tried: the same change as undershoot, attempt 6, which gives the circuit, the runs and the
analysis. The Verilog-A model is fitted to the circuit at each corner and is held to it by the
model_agreement row, so its undershoot moves with the circuit's; no change to the model alone
may lower it.

Figure: the fitted model of the drawn design, in the sign-off run that signoff/pending names.
