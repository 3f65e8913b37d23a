# Test inputs

Every `.txt` file here is generated: `make cases` writes them all, from `generate.py` (the
measurement scripts' signals), `generate_noise.py` (the noise script's) and `generate_fit.py`
(the model fit's). Each is a signal or a printout with a known answer, or a missing or garbled
one that must fail. Do not edit them by hand; change the generator and run `make cases`.

The model fit's blocks (pr_core's sweeps, pr_pass's grid, the gate matrices along VSET and VC,
the filter's response) are not stored: `test_fit.py` builds them with `generate_fit.py`, from the
Verilog-A model's equations, in a folder of its own.

The decks and netlists (`.sp`), the curve configurations (`.toml`) and `fake_signoff.py`, a
stand-in for the sign-off command that the curve script's tests call, are written by hand.
