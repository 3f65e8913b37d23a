# psr_dc, attempt 4

Tried: a faster amplifier, as attempt 3's note proposed: the tail at six units of 2/4 (about
6 uA) where it had three, the loads unchanged, on the design with the CTEU of design notes entry
36, the floor of entry 47 and both output shunts. The output then sat 24 mV low at tt (1.476 V
at 1 mA): the loads run at twice their density, and RF drops 34 mV more, so VSET sits lower
against M8. M8 at 4, 5 and 6 um (two fingers, with the release shunt's replicas at one finger
each) re-centred it: 1.5013, 1.4937 and 1.4884 V at tt.

Figure, schematic core, `signoff sim signoff/ldo.toml psr|vout|load_reg|load_step --corner C
--schematic` on private copies, 2026-12-24:

| variant | PSR at DC, ff_hot / tt | PSR at 100 kHz, ff_hot | output at tt | load_reg at ff_hot |
|---------|------------------------|------------------------|--------------|--------------------|
| the drawn design, three tail units | 33.9 / 39.6 dB | 26.0 dB | 1.5011 V | 4.0 mV |
| six tail units, M8 12 um | 39.3 / 48.6 dB | 32.5 dB | 1.4761 V | - |
| six tail units, M8 4 um | 29.3 / 40.0 dB | 24.2 dB | 1.5013 V | 9.4 mV |

Why it was not kept: the gain came from the amplifier working 12 mV off its balance, where the
cross-coupled pair lifts its gain, not from the tail current. Re-centred, the output's
accuracy and PSR fell back, and the narrower M8 lost load regulation at ff_hot, where the ceiling
shunt holds M8's drain-source voltage and M8's gm sets the gain. The quiescent current rose to
35.1 uA at tt.
