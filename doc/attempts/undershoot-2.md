# undershoot, attempt 2

Tried: the 60 pF Miller capacitor replaced by a 5 kOhm, 40 pF shunt from VB to VIN, chosen with
the small-signal model for margin (design notes, loop compensation). On its own the shunt lets
the output collapse in the step (1.4-2.1 V of undershoot), because VB can move quickly only by
the sink current times RZ. A transient sink at VB was added, its gate coupled to VSET through
1 pF and biased at 1 uA. Variants run at tt and ss_cold: sink W/L 4/0.5 and 16/0.5, coupling
0.5 pF and 1 pF, sink 1/1 (too weak: collapse again), and no sink.

Figure: 289-353 mV at tt and ss_cold with the kept variant (4/0.5, 1 pF, bias through 500 kOhm),
on the schematic, and 339-429 mV once the bias resistor went to 250 kOhm against a limit cycle
on slow silicon at 1.95 V (design notes, entry 17), with the core extracted. The sink and M8
trade VB for about 0.4 us at 24 MHz. The first dip comes before the amplifier has switched,
which takes 130-200 mV of output error. At ff_hot the step starts from the wrong
output voltage, 1.7-1.8 V, because of the VG ceiling (R11).

Run: `signoff sim signoff/ldo.toml load_step --corner tt|ss_cold`, 2026-12-23, and the sign-off
run named in the README.

Next: a sink whose drive is proportional to the output error rather than to the amplifier's
saturated output, or a VB path that does not wait for the amplifier, and the R11 fix first.
