# psr_dc, attempt 3

Tried: variant B of attempt 2 (the amplifier's loads, its dummies and M7 at L 4) with M8
re-balanced so that the typical output stays centred, sized in the small-signal model first. M8
at 10/1, 12/1, 14/1, 10/1.5, 12/1.5, 16/1.5, 16/1.75, 18/1.75 and 16/2 were run in the model
at ff_hot (1.8 V, 3 mA), at 300 uA on slow silicon at 1.65 V and 1.95 V, and at tt. 16/1.75 gave
an output of 1.5007 V at tt and 1 mA, 40.9 dB at DC at ff_hot and 50.1 deg of worst margin.
That set was drawn (the core grew to 176.75 um), passed the core's sign-off, and was run on the
extracted core. A milder set, the loads and M7 at L 3 with M8 at 16/1.5, was run in the model and
in transient.

Figure: with L 4 the extracted regulator met PSR at DC, 42.7 dB at ff_hot (27.2 dB at 100 kHz,
41.6 dB at 10 kHz), and 48.6 deg of worst margin on ss_hot at 1.95 V. But the slower amplifier
brought back the large-signal limit cycle of slow silicon at 1.95 V, now at tt: after the 0 to
1 mA load step of the output bench at 1.95 V the output swings between 1.01 and 1.92 V and never
settles, where the kept design settles at 1.504 V. The undershoot at tt also grew from 428 to
623 mV. With L 3 the model gave 39.0 dB at ff_hot, and ss_cold at 1.95 V cycled in the same way.
Neither was kept; PSR at DC stays at 37.0 dB at ff_hot, 40.9 dB or more elsewhere.

Run: model/loop.py on netlist copies (model/extract.py operating points, schematic); `signoff run
signoff/core.toml`, `signoff sim signoff/ldo.toml psr --corner ff_hot`, `vout --corner tt` and
`loop --corner ss_hot --at vdd=1.95` on the L 4 set, and `load_step --corner tt` on the kept
design and on the L 4 set; 100 us transients of the output bench's
stimulus at tt, ss_cold, ss_hot and ff_cold at 1.95 V (schematic), 2026-12-23.

Next: the DC gain has to come without slowing the amplifier's large-signal response: a
slow second gain path that acts only below the loop's crossing, or a faster amplifier (more tail
current, against the quiescent budget) together with longer loads.
