# Test inputs

Every `.txt` file here is generated: `make cases` writes them all, from `generate.py` (the
measurement scripts' signals), `generate_noise.py` (the noise script's) and `generate_fit.py`
(the model fit's). Each is a signal or a printout with a known answer, or a missing or garbled
one that must fail. Do not edit them by hand; change the generator and run `make cases`.

The decks and netlists (`.sp`), the curve configurations (`.toml`) and `fake_signoff.py`, a
stand-in for the sign-off command that the curve script's tests call, are written by hand.
