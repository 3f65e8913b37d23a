# psr_dc, attempt 5

Tried, in the small-signal model of the drawn design (model/loop.py, schematic operating points
at 1.8 V and 3 mA, 2026-12-24): which element's gain PSR at DC on ff_hot follows. Each device's
currents were scaled in the model with its charges unchanged.

| change | PSR at DC, ff_hot | loop gain at DC, ff_hot |
|--------|-------------------|-------------------------|
| none | 33.0 dB | 45.5 dB |
| the cross-coupled pair at 1.13 times the loads' gm (beta 0.85) | 36.0 dB | 48.5 dB |
| the input pair's gm doubled | 38.0 dB | 50.3 dB |
| M8's gm doubled | 34.5 dB | 47.0 dB |
| the pass array's gm and gds at 0.8 | 33.0 dB | 45.5 dB |

Why none was built: PSR at DC follows the loop gain one for one less about 12.5 dB, the pass's
intrinsic gain at ff_hot and 3 mA (review Y9), so 40 dB needs about 52.5 dB of DC loop gain
there. Beta above 0.75 breaks the latch margin that review R14 set for the mismatch run; a
doubled input-pair gm needs twice the tail current at the pair's weak-inversion density, which
attempt 4 ran and which moved the amplifier's balance; a doubled M8 gm costs the margin on slow
silicon at 1.95 V (design notes, entry 35).
