# settling, attempt 1

Tried: with the first cut, settling was 2.5-5.0 us, set by VB recovering at I_VB/CM through the
60 pF Miller capacitor. The revised loop (VB shunt to VIN, transient sink, 20 pF at XD) was run
at tt and ss_cold with the variants of the undershoot record (attempt 2).

Figure: 1.0-1.5 us at tt and ss_cold on the schematic with the sink biased through 500 kOhm, and
1.9-2.5 us at every corner with 250 kOhm and the core extracted, from the ringing after the step
and the shunt's 0.2 us time constant. The worst corner is ff_hot, whose step starts from the
wrong output (R11).

Run: `signoff sim signoff/ldo.toml load_step --corner tt|ss_cold`, 2026-12-23, and the sign-off
run named in the README.

Next: as for the undershoot; the ringing is the larger part of the settling time.
