# load_reg, attempt 3

Tried: the two ways out that attempt 2 left, an output sink that conducts only at the VG ceiling
and a second gate drive that lifts VG past VB there, judged on operating points of the kept
design at ff_hot (1.95 V) over loads of 10 uA to 1 mA, and at every corner at 10 uA and 3 mA.

- The sink. At ff_hot the pass leaks so much at the ceiling that the output is still 19 mV high
  at a 1 mA load (1.519 V; 1.554 V at 400 uA, 1.651 V at 100 uA, 1.780 V at 10 uA). A sink
  that held 1.5 V at 10 uA would have to carry about 1.5 mA there, 150 times the lightest load.
  Its control was sized on paper from the amplifier's diode current, which falls from 0.68-1.06 uA
  at every corner in regulation to about 1 nA at the ceiling: a copy of M6 against a fixed sink
  from ND, into a PMOS mirror of about 1:4000 from VOUT. The mirror's gate, 2.5 pF at 0.4 uA,
  puts a pole near 0.7 MHz into a loop of about 50 dB through the amplifier, and the output pole
  lies above it, so the sink needs a dominant pole of a few hundred Hz (about 100 pF) before it is
  stable. Both the current and the capacitor were judged out of proportion, and it was not built.
- The second gate drive. VG can rise past VB only if M10 cuts off. At ff_hot the low-Vt M10
  (96/0.5) still carries about 1.3 uA at zero Vsg, and VG at VIN - 0.1 V with VB at VSNS means
  0.35 V of Vsg, where M10 would carry milliamperes; no pull-up of microamperes can win. A
  smaller or higher-threshold M10 fails at ss_cold, 1.65 V and 3 mA, where VB already sits at
  its floor (0.084 V) with VG at 0.696 V: the level shift there is 0.61 V, against 0.05 V at
  ff_hot. Any MOS level shift spreads by its threshold's spread (about 0.4 V over the corners),
  while the window between the two ends is about 0.2 V.

Figure: no change was adopted; load regulation stays at 271 mV at ff_hot (the sign-off run named
in the README) and 4.3 mV or less at the other corners.

Run: dev operating points of pr_ldo (model/extract.py's header and netlists, `op`) at ff_hot,
1.95 V, loads 10 uA, 100 uA, 200 uA, 400 uA, 700 uA and 1 mA, and at every corner at 1.65 V,
1.8 V and 1.95 V, 10 uA and 3 mA, 2026-12-23.

Next: the ceiling is set by the follower's topology, not by a size. A drive whose range is not
referred to VSNS (a class-AB follower with its own pull-up to VIN, or a level shift by a
resistor and a current rather than by a threshold) is a change of the drawn core's architecture,
for the plan's section on the pass-gate drive to decide.
