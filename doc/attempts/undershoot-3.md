# undershoot, attempt 3

Tried: first the model, to find why the transient sink of attempt 2 rings. The step was rerun at tt
with VB, VG, VSET, VC, GT, VFB and the sink's current saved. Nothing moves for the first 35 ns. VFB
lags VOUT/2 by 15-20 ns (the divider's 250 kOhm against the pair's gates and the wiring), and VSET
has risen only 0.1 V when VOUT is 238 mV down. The sink then reaches 150 uA, drops VB to 0.26 V and
drives the pass to 14 mA, and VOUT overshoots to 1.78 V. Each such cycle removes only 3-4 pC of the
16 pC that CZ must lose, which is why the ringing lasts 0.7 us. The model says the same from the
small signal. With the sink's gm scaled to its value at 100 uA (x30), the margin at the pass gate
is -20 deg at 1 mA and -41 deg at 3 mA, because VSET lags VSNS by about 65 deg at 10 MHz. With the
M7 path's gm scaled the same way the margin stays at 43-72 deg, because VC follows VSNS through CC
with no lag. A sink driven from VSET is therefore both late and unstable while it conducts,
whatever its size.

Two sinks driven from the output instead of VSET were then run on the schematic core:

- MTD's gate on GT, coupled from VSNS by CT, and MTS's gate on ND, so that MTD works as a
  common-source stage into MTP and MTS follows ND. RT from ND to GT made the stage regenerate
  once MTD was cut off (the model's margin goes to -230 deg), and the sink died at 12 uA (1.55 V
  of undershoot). With RT returned to IBIAS, MTS is off at rest and the stage is a comparator.
- MTP's gate AC-coupled from VSNS (2 pF, 120 kOhm to a new diode MTB of the same size, 100/0.35,
  fed from NB by a new 2/16 NMOS; 1.7 uA in the sink at rest) and MTS's gate on ND. This is the paper's coupled
  transient path, built from the sink's own mirror and referred to VIN.

Figure, schematic core, tt unless stated:

| sink | undershoot | settling | note |
|------|-----------|----------|------|
| first cut (VSET through CT) | 374 mV | 1.81 us | for reference; 428 mV extracted |
| comparator, MTP 1 uA | 324 mV | 2.07 us | rings at 20 MHz |
| comparator, MTP 2 uA | 197 mV | 2.36 us | rings at 20 MHz for 1.5 us |
| comparator, MTP 4 uA | | never | oscillates at 3 mA |
| coupled PMOS, 20/0.5 | 354 mV | 2.04 us | no ringing |
| coupled PMOS, 100/0.35 | 263 mV | 2.11 us | no ringing; 316 mV, 1.77 us at ss_cold; 224 mV, 1.65 us at ff_cold |

The comparator meets the undershoot row and cannot settle, because it acts in pulses. The coupled
PMOS gives a single smooth dip, and the model agrees (rest margin 60 deg, 33-47 deg with the
sink's devices at 10-30 times their rest gm). Its settling is set by a plateau of 250 mV that
lasts while CZ discharges, because a proportional sink needs that error to carry CZ's current.
It also fails the supply rows in the model (34.0 dB at DC and 19.2 dB at 100 kHz at tt and 3 mA,
against 39.0 and 28.6 dB), because MTP's source is on VIN and any coupling of its gate to VSNS is
an equal coupling to VIN minus VSNS. At ss_cold the sink is weaker than the first cut, because VB
sits near 0.15 V at 3 mA and MTS leaves saturation. Both sinks need new nets in pr_core, and the
second new devices, so neither was drawn or extracted.

Run: dev runs of the step on the schematic core (ngspice, one thread) at tt, ss_cold and ff_cold,
and model/loop.py's network with the sink's devices rewired, 2026-12-23.

Next: the coupled PMOS referred to VDDEA rather than VIN, where the supply ripple does not reach
it, with MTS a multiple of MTD so that MTP draws little from the filter; and less charge on CZ
(settling, attempt 3).
