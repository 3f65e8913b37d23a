# psr_dc, attempt 2

Tried: more DC loop gain at ff_hot, 1.8 V and 3 mA, sized in the small-signal model on copies of
the netlists (model/extract.py and model/loop.py at each operating point, schematic). M8 supplies
1.09 of the 1.42 uS at VB there, and the amplifier's gain to VSET is about 5. Variants: M8 at
24/2 (A), the amplifier's loads and M7 at L 4 (B), and both (C), each with CZ at 35, 40 and 45 pF.

Figure, model at ff_hot (PSR at DC / 100 kHz): base 36.0 / 25.9 dB, A 39.4 / 24.7 dB, B 39.5 /
29.6 dB, C 43.3 / 29.1 dB. C loses margin where the mid-band gain rises with the DC gain: the
worst margin at the pass gate was 39.3, 41.7 and 43.6 deg at ss_hot, 300 uA and 1.95 V with CZ at
35, 40 and 45 pF, below the project row phase_margin_ss_1v95. B alone gave 46 deg at ss_cold,
300 uA and 1.95 V. None was adopted.

Run: model/loop.py on netlist copies, 2026-12-23.

Next: gain at DC only, for example a slow second path through the amplifier, since a cross-coupled
ratio above 3/4 is ruled out by the review (R14).
