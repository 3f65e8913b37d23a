# undershoot, attempt 1

Tried: the load step with each compensation pair of the phase-margin scan that kept the loop
stable, and with the pass at 3.2 mm and 4.8 mm. The larger pass raised the typical undershoot from
444 mV to 706 mV, so 3.2 mm was kept.

Figure: 478 mV at ff_hot, 352 mV at best (ff_cold).

Run: signoff sim signoff/ldo.toml load_step at tt, 2026-12-23; then signoff run
signoff/ldo.toml, 2026-12-23.

Next: the fast path must hold about 80 Ohm of output impedance from 1 to 10 MHz at 3 mA, which the
60 pF Miller capacitor prevents; see the phase-margin record.
