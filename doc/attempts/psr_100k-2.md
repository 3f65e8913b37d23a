# psr_100k, attempt 2

Tried: the model's grid showed the 100 kHz PSR at ff_hot rising as CZ falls (23.9, 25.0 and
26.2 dB at 40, 35 and 30 pF, model at ff_hot, 1.8 V, 3 mA) and the worst margin falling (55, 51
and 47 deg at ss_hot, 10 uA). CZ was cut from 40 pF to 35 pF.

Figure: 25.9 dB at ff_hot, 28.2 dB or more at the other corners, with the core extracted; the row
is met. The worst phase margin went from 57.0 to 53.6 deg (tt, 10 uA).

Run: model/loop.py and `signoff sim signoff/ldo.toml psr|loop`, 2026-12-23, and the sign-off run
named in the README.
