# psr_100k, attempt 1

Tried: the VB shunt's capacitor was referred to VIN instead of ground, so that VB and the pass
gate follow the supply at 100 kHz (design notes, loop compensation). The model's grid over CX,
RZ and CZ showed that a larger CZ costs 100 kHz PSR (25.5 dB at 40 pF against 34.9 dB at 10 pF at
tt) and buys margin.

Figure: 28.9 dB or more at every corner but ff_hot, 24.2 dB at ff_hot, on the schematic. The first
cut gave 10.1 dB.

Run: model/loop.py and `signoff sim signoff/ldo.toml psr --corner ff_hot`, 2026-12-23, and the
sign-off run named in the README.

Next: the loop gain at ff_hot, as in the PSR at DC record.
