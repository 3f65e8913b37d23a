# step_peak, attempt 6

Tried, on the schematic core: more gain after the release shunt's sense node, and an earlier
onset. MSH at 256 and 288 units (MK unchanged), MNG at six units against MKD's one (1:6), and
MKD and MNG low-Vt (nfet_01v8_lvt), so that RLK needs about 0.1 V less swing to turn the
excess's mirror on.

Figure, `signoff sim signoff/ldo.toml load_step --corner C --schematic` on private copies,
2026-12-24:

| change | tt | ss_hot | ss_hot, 1.95 V | ff_hot |
|--------|----|--------|----------------|--------|
| none | 1.572 V | 1.573 V | 1.590 V | 1.623 V |
| MSH 256 units | 1.574 V | 1.575 V | - | - |
| MSH 288 units | 1.583 V | 1.575 V | - | - |
| MNG 1:6 | 1.572 V | 1.573 V | - | - |
| MKD and MNG low-Vt | 1.569 V | - | 1.586 V | 1.619 V |

Why the row stays missed at ff_hot and on ss_hot at 1.95 V: more shunt current pulls the output
down harder once it fires and the output then rises again behind it, so the peak does not fall;
the low-Vt mirror gains 3-4 mV, against the 11 mV (ss_hot, 1.95 V) and 44 mV (ff_hot) that the
extracted core misses by. What sets the onset is how fast M8's current rises when the load falls,
and at ff_hot M8 sits at the ceiling shunt's Vsd; a faster onset needs the sense node's wiring
shortened (a replica placed with the release block, not in M8's row) or a sense taken from the
output's rise itself, with its own cost in margin (attempts 1-3).
