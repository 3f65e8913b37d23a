# psr_dc, attempt 1

Tried: at ff_hot, 1.8 V and 3 mA the loop gain is 47 dB and the pass's own gain is 5 (gm 37 mS,
gds 7.4 mS, model/loop.py). M8's output conductance (1.2 uS) is the largest at VB, so M8 was
lengthened to 16/2.

Figure: PSR at DC rose from 35.3 to 39.3 dB at ff_hot, but the 100 kHz PSR fell from 24.2 to 21.7 dB
and the typical output moved to 1.516 V, outside its 1 % window, so M8 went back to W 8 L 1 (now
W 12 L 1 with the drawn amplifier). Every other corner is at 40.5 dB or more.

Run: `signoff sim signoff/ldo.toml psr --corner ff_hot` and `vout --corner tt`, 2026-12-23, and
the sign-off run named in the README.

Next: more gain at VB without moving M8's balance (longer MB4 units, or the amplifier's own gain).
