# psr_dc, attempt 6

Tried: the gate drive made to follow VIN at DC, the plan's other route (review Y9), in its
simplest form: a conductance from VIN into VB beside M8, so that VB and with it VG rise with the
supply. Run in the small-signal model of the drawn design at 1.8 V and 3 mA (model/loop.py, the
conductance added to the network, 2026-12-24).

| conductance VIN to VB | PSR at DC, ff_hot / tt | loop gain at DC, ff_hot / tt |
|-----------------------|------------------------|------------------------------|
| none | 33.0 / 37.9 dB | 45.5 / 52.7 dB |
| 0.1 uS | 32.9 / 37.8 dB | 45.1 / 52.2 dB |
| 0.3 uS | 32.8 / 37.6 dB | 44.4 / 51.2 dB |
| 1 uS | 32.2 / 37.0 dB | 42.3 / 48.6 dB |
| 3 uS | 30.9 / 35.5 dB | 38.1 / 43.7 dB |

Why the row stays unmet: a conductance into VB lowers VB's impedance, the FVF's gain node, by
more than it feeds the supply forward; VB follows VIN only by the ratio of that conductance to
VB's own, about 1.2 uS, so the feed-forward never reaches one. A gate drive that follows VIN
needs VG set against VIN through a gain of one (a follower referred to VIN rather than to VB's
level from ground), which changes the follower and the FVF's bias, and with them every margin
and the floor at ss_cold. With attempts 4 and 5 the row stands at 33.9 dB at ff_hot (schematic),
short by 6.1 dB, and the PSR at 100 kHz row is met there by 1 dB.
