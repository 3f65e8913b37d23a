# putty-rail: design notes

Each entry is a design failure met while building the regulator, with its cause and fix. Figures
name the run that made them; "dev" runs are single ngspice runs of the typical corner made while
sizing, outside the sign-off.

## Loop compensation and the stability break
The small-signal model (model/loop.py) linearises every transistor at its operating point
(model/extract.py) and writes the blocks out as nodal equations. On the first cut at tt it gave
44.8, 35.9 and 58.7 deg of margin at 100 uA, 300 uA and 3 mA against 44.0, 35.6 and 58.6 deg from
the loop bench, and 43.7 dB and 10.9 dB of PSR at DC and 100 kHz against 45.9 and 11.9 dB (runs of
model/loop.py and `signoff sim signoff/ldo.toml loop|psr --corner tt`, 2026-12-23). Lumped gate and
junction capacitances put the 3 mA margin 7 deg high, so the model uses the kit's full charge
matrix.

The model then ruled out both schemes of the plan that keep a capacitor between VB and VSNS. A
Miller capacitor needs a first stage of a few uS at 10 uA, where the pass's gm/C is near 1 MHz,
and of a few hundred uS at 3 mA for the 100 kHz PSR. An RC from VB to VSNS moves the 3 mA crossing
to about 200 MHz. The chosen scheme is the designer's own:

- VB is shunted by RZ and CZ to VIN (5 kOhm, now 25 pF). The loop's zero sits near 1.3 MHz, VB is
  resistive above it, and the crossing stays below the follower's band at every load. Because
  CZ is referred to VIN, VB and the pass gate ride on the supply ripple, so the 100 kHz PSR
  needs a loop gain of about 17 there instead of about 146.
- The follower's current follows the load through two slices of the pass array on the pass
  gate: one feeds a 1:4 mirror into MBX, the other pulls up VG. No load-following current runs
  through M8 or sinks from VB.
- XD carries 20 pF, which makes XD the dominant pole of the follower's local loop.
- A grid over CX, RZ, CZ and CC in the model, at 10 uA, 300 uA and 3 mA and at tt, ss_cold and
  ss_hot, found 40 pF the set with the largest worst margin (50 deg at both breaks, 68 deg for
  the follower). CZ was then cut to 35 pF, which the model gave about 1 dB more 100 kHz PSR at
  ff_hot for about 4 deg of margin; the benches gave 25.9 dB there and 53.6 deg at worst. For
  the load step CZ then went to 25 pF, with CC at 4 pF and a 0.13 pF lead across the divider's
  upper half (entries 20 and 21).

The loop bench breaks the regulator at two places, one excited per .ac run: at the pass gate,
between the core's VG and the pass array, and at the sense wire. The margin and loop-gain rows
take the worse of the two, and each break's own figures are printed beside them (gate_pm_deg,
vsns_pm_deg). The pull-up slice is a diode on the pass side of the gate break, so no device spans
it (entry 25). The model reproduces both breaks, and model/plot_loop.py plots model against
transistors at the pass gate.
It compares phase margins at the same break; no closed-loop pole or damping figure is computed.

## Ceiling shunt at ff_hot
Where the pass leaks more than the lightest load takes (fast silicon, hot), VB rises towards VSNS
and the loop loses its gain long before VG reaches its ceiling (entry 16). The plan's output shunt
is the block pr_ceiling in the core. It holds M8's drain-source voltage, VSNS - VB, at a threshold
of about 0.32 V and is off wherever M8 keeps more than that:

- VR, a reference of its own: eight of M8's 6/1 fingers in series as one diode from VSNS, at
  0.5 uA from two MB4B units in series.
- MDT, one of M8's fingers, source on VB, gate on VR, in an n-well of its own on VB (entry 42),
  into NSH. The threshold is the difference between VR's diode in moderate inversion and MDT in
  weak inversion, both M8's fingers, so it follows neither Vt nor the process: 0.32-0.34 V from
  27 to 85 C while the shunt carries 40-260 uA (op runs of pr_ldo, 2026-12-24).
- NSH: a reference sink of 40 MB4B units in series (about 25 nA), a droop diode of 24 units in
  series (about 1/8000 of the shunt's current, entry 41), 2.5 pF outside the core (entry 43).
- MSH, 160/1 from VOUT, 2.3 mA at ff_hot, 1.95 V and 10 uA with NSH at 0.90 V.

Why M8's Vsd and not a replica of VSET: with the output's current forced by an ideal sink at
ff_hot, 1.95 V, the output read 1.5089 V at 3 mA, 1.5155 V at 1.25 mA and 1.5191 V at 1 mA, while
VSET moved only 7 mV between 1 and 3 mA and VB 127 mV (op runs of the revision before the block,
2026-12-24). The amplifier's VSET side compresses near the ceiling, so a replica of M8 driven from
VSET needs a current ratio near 1.1 to hold 6 mV (entry 39); M8's Vsd moves 16 times the output.
The last 1-3 mV that the plan (architecture and budgets, section 7.1) leaves to more gain on the
output error are this: that gain comes from reading VB, the FVF's own high-gain node, against VSNS.

Alternatives the plan names, judged on the same netlist with the shunt in (op runs and
model/loop.py, 2026-12-24):
- A bias that lifts M10's Vsg at light load: eight MB4B units at XD, switched by NSH so that they
  act only at the ceiling, took the shunt at ff_hot, 1.95 V and 10 uA from 2.27 to 2.06 mA (9 %).
  The model then gives the follower's local loop -20.6 dB at DC there (24.3 dB without): XD falls,
  M11 is cut off and the follower is a plain source follower on MB3. A lift that is always on
  is the ss_cold floor's trade of load regulation, attempts 1-3. Not kept.
- A pass with less leak per unit of drive: 394 cells at L 0.18 um, the drive at ss_cold of
  today's 166 at L 0.15 um. The shunt at ff_hot falls only to 1.95 mA, because the shunt holds
  the same Vsd on M8 and the droop gives back part of the saving; VB at ss_cold, 1.65 V and 3 mA
  rises from 0.078 to 0.147 V, but the model gives 20.7 deg at ss_cold and 1 mA (50.6 deg now) and
  23.6 deg at 3 mA, as load regulation, attempt 2 found. Not kept without a compensation re-sized
  for the larger gate.

Results, schematic core (`signoff sim signoff/ldo.toml BENCH --corner C --schematic`,
2026-12-24): load regulation 3.6 mV at ff_hot (268.9 mV before), 4.1 mV at tt, 85 C, 1.8 V (the
project row; 1.5056 V at 10 uA); start-up at ff_hot 9.3 us with a 1.518 V peak at 10 uA, 9.4 us at
3 mA; the undershoot at ff_hot 115 mV (370 mV before) with the step's input current at 5.50 mA;
quiescent current at tt 21.3 uA (20.7 uA before: VR's 0.5 uA); phase margin at ff_hot 75.2 deg
at worst, both breaks judged (78.9-82.6 deg at the VSNS break). The shunt costs 0.9 dB of PSR
at DC at ff_hot (entry 46), and the Verilog-A model and its fit do not carry it yet: the model
bench stops in fit.py on CSH (`signoff sim signoff/ldo.toml model --corner tt --schematic`).
Since then the model carries both output shunts (entry 53).

## 1. Long-channel PMOS out of headroom
Symptom: the first sizing of the amplifier loads and bias PMOS (pfet_01v8, L 2.5-4 um) put VSET near
0.45 V and left the input pair with about 50 mV of drain-source voltage.
Cause: a long pfet_01v8 needs 1.0-1.1 V of Vsg at 1 uA in this kit (dev sweep at tt: W/L 5/1 needs
1.00 V, 5/2 needs 1.10 V), far more than the 0.55-0.75 V the headroom budget assumed.
Fix: every PMOS of the amplifier, the FVF stage (M7, M8) and the bias mirrors is pfet_01v8_lvt
(0.45-0.56 V at 1 uA). The pass array stays pfet_01v8.

## 2. Model bins with a negative Pclm
Symptom: ngspice stopped with "Pclm is not positive" for nfet_01v8 W 6 L 4 nf 3 and for
nfet_01v8_lvt W 4 L 1 nf 2.
Cause: those finger widths land in model bins whose Pclm goes negative.
Fix: mirrors use one unit device (nfet_01v8 W 2 L 4, pfet_01v8_lvt W 4 L 2), repeated as separate
instances for each unit of current; the input pair is W 5 L 1 single-finger.
Later devices keep the rule: the CTEU's mirror is MEN, one finger of 2/1, and MES, eight of them.

## 3. Loop unstable without compensation
Symptom: with only CC (VSNS to VC), the loop crossed unity at 14-45 MHz with negative margin at
every load (dev Tian runs at 10 uA, 100 uA, 1 mA and 3 mA).
Cause: VB is the only high-impedance node of the fast loop and carries about 45 dB of control gain
up to about 1.5 MHz; the follower's own loop was underdamped in the same band.
Fix (first cut): a 60 pF MIM Miller capacitor CM from VSNS to VB and a 10 pF MIM capacitor CX from
XD to ground. A dev scan of CM 1-60 pF and CX 0-10 pF found this the smallest pair with positive
margin at every load. The margin at 100 uA-1 mA is still short of 45 degrees (see the sign-off table), and the
60 pF costs area and step response; see the attempt records.

## 4. Output 17 mV low at 1 mA
Symptom: 1.483 V at 1 mA, typical corner, with M8 at W 16 um.
Cause: M8 ran at a lower current density than the amplifier loads, so the amplifier needed 85 mV of
differential output, and its finite gain left 8 mV at its input.
Fix: M8 W 8 um, which sets Vsg8 near Vsg5 plus the RF drop; the output is 1.493 V in the vout bench.
Since then M8 is 12/1 (entry 17), the CTEU draws 1.5 uA through RF, and MB4B is back at two
units (entry 33): the output reads 1.499 V at tt and 1 mA (schematic output bench, 2026-12-23).

## 5. Start-up data did not start at zero
Symptom: the start-up script refused the run: the ramp start lay outside the data.
Cause: with uic the first row that wrdata writes is at 50 ps, not at 0.
Fix: the bench holds the input at 0 V for 1 us and ramps from 1 us to 11 us; the script is given
1 us as the ramp start.

## 6. No margin at 10 uA from the VSNS break
Symptom: at 10 uA the Tian loop gain at VSNS is real and negative at DC (T about -2700), so the
margin script stops, while a dev transient at 10 uA (10-20 uA load steps) settles with one small
overshoot.
Cause: seen from VSNS, the sense side has a negative DC conductance: a rise of VSNS raises VC
through the amplifier, M7 and MB4A then sink less, and M8 draws less current out of VSNS. At light
load this path outweighs the output node's conductance, so the loop broken at VSNS has an
open-loop pole in the right half plane and the phase margin is not defined there.
Fix: the loop bench now breaks at the pass gate, and the cause itself was removed (entry 11).

## 7. Phase lead read as margin
Symptom: a crossing whose unwrapped phase had climbed to +220 degrees gave a margin of 400 degrees.
Cause: 180 degrees plus the unwrapped phase grows past 180 when open-loop poles lie in the right
half plane.
Fix: the margin script folds such a margin down by whole turns, never up, and a test with two
right-half-plane poles holds it there.

## 8. Dropout at ss_cold and 3 mA
Symptom: at ss_cold, 1.65 V and 3 mA the output sat at 1.471 V with VB at 5 mV (dev operating
point), and the start-up bench found no regulation.
Cause: VG cannot go below VB + Vsg10, and with M10 at W 10 L 0.5 that was 0.68 V, leaving the
2.4 mm pass short of the 0.98 V of Vsg that 3 mA needs there.
Fix: pass 3.2 mm and M10 W 20 L 0.5. A wider M10 (40/0.35) let VB rail against M8 at ff_hot, which
put the 1 mA output at 1.545 V, so W 20 L 0.5 is a compromise.
Since then the pass is 168 cells of 20/0.15 (3.36 mm) and M10 96/0.5 (entries 14 and 24); at
ss_cold, 1.65 V and 3 mA VB still sits at 83 mV and M10 at 56 mV of Vsd against 65 mV of Vdsat
(dev operating point, 2026-12-23): the floor the gate drive's range must raise.

## 9. Pass leakage at ff_hot and light load
Symptom: at ff_hot, 1.95 V and 10 uA the output climbs to 1.6-1.8 V (dev operating points over
several M10 and pass sizes); the load regulation row reads 150 mV there.
Cause: VG cannot rise above VB + Vsg10, and VB cannot rise above VSNS, so the pass keeps about
0.3 V of Vsg. A 3.2 mm pfet_01v8 at L 0.15 leaks 170 uA there (dev run, ff, 85 C). L 0.2 cuts
the leak to 5 uA but also cuts the ss_cold current fourfold.
Fix: none yet; entry 16 has the present figures.
Since then the ceiling shunt holds M8's Vsd instead (the section above, entries 39-45).

## 10. Miller capacitor replaced
Symptom: with the 60 pF Miller capacitor, the 10 uA to 3 mA step fell 478 mV at ff_hot and took
5 us to settle, and the 100 kHz PSR was 10-13 dB.
Cause: CM held VB to VOUT one for one and VB then moved at I_VB/CM. The control gain's dominant
pole sat near 2 kHz.
Fix: the VB shunt to VIN, load-following follower bias and 20 pF at XD described above.

## 11. Loop regenerative at DC at 10 uA
Symptom: at 10 uA the loop gain was real and negative at DC at both the VSNS break and the pass
gate (T about -2400). The model showed it as well.
Cause: with VG held, VOUT saw a negative conductance of about -57 uS, against the pass's own 38 uS.
Half of it is M7's current, which the amplifier raises as VSNS falls and which is drawn from VSNS
through RF. The other half is the same current mirrored by MB4A, which M8 must carry from VSNS.
Fix: M7 copies a quarter of M6 (W 2.25 um), and a third MB4B unit keeps M8 at about 5 uA. The
loop gain is then positive at every load and corner the model was run at (model/loop.py at tt,
ss_cold, ss_hot, ff_cold and ff_hot, 10 uA to 3 mA).

## 12. Loop bench fed two regulators from one bias pin
Symptom: margins measured on the new loop bench were up to 30 deg higher than the model's at
300 uA and 3 mA.
Cause: the bench holds one regulator broken at the pass gate and one at VSNS, and both IBIAS pins
sat on one 1 uA source, so each ran at half its bias.
Fix: the second regulator has its own 1 uA. The model then agreed with the bench again at 10 uA
and 300 uA.

## 13. nf > 1 devices in the wrong model bin
Symptom: the drawn amplifier's fingers and an nf=4 netlist disagreed: w=9 nf=4 gave 1.81 uA
against 2.42 uA for four separate 2.25 um fingers, and XM1 at nf=4 stopped with Pclm < 0.
Cause: without wnflag, ngspice picks the bin by total width and evaluates at W/nf.
Fix: every sign-off simulation and the model's extraction set `.option wnflag=1`.

## 14. Dropout at ss_cold with load-following follower bias
Symptom: at ss_cold, 1.65 V and 3 mA, VB sat at 0-66 mV, the loop gain fell to 1-29 dB and the
output dropped out.
Cause: the slices read 2-3 times their share in triode, and M10's extra current raised its Vsg,
so VG could not reach 0.70 V.
Fix: the follower mirror is 1:4, M10 is 96/0.5 in eight fingers, and the pass has 166 output
cells (3.36 mm with the slices). The loop gain there is 33.9 dB (signoff sim loop at ss_cold).

## 15. Load step with the VB shunt
Symptom: without help, the 10 uA to 3 mA step collapsed the output (1.4-2.1 V of undershoot).
Cause: VB must fall about 0.46 V, and through RZ it can move quickly only by the sink current
times RZ. The rest waits for CZ.
Fix, partial: a transient sink at VB whose gate is coupled to VSET. It carries 1 uA at rest, and
in a step it pulls tens of uA. The undershoot was then 289-353 mV at tt and ss_cold with the
sink biased through 500 kOhm, and is 339-429 mV with the 250 kOhm of entry 17. The sink and
M8 then trade VB back and forth at about 24 MHz for 0.4 us, and the first dip comes before the
amplifier has switched. The row stays open; see the attempt records.

## 16. VG ceiling at ff_hot
Symptom: at ff_hot, 1.95 V and 10 uA the output rises to 1.71-1.78 V.
Cause: VG can rise only to VB plus M10's Vsg, and at ff_hot the wide low-Vt follower has 52 mV
of Vsg at 2 uA. VB can rise only to VSNS, so the pass keeps about 0.45 V of Vsg.
Fix: none yet. The per-cell leak at ff_hot against the drive at ss_cold is 29 at L 0.15 and 160
at L 0.18. A pass at L 0.18 needs 2.3 times the cells and cut the margin at ss_cold to 23 deg,
and even it would leak about 0.7 mA with VG this close to VSNS. M10's level shift spans 0.05 V at
ff_hot to 0.58 V at ss_cold, so no single follower device closes the gap. See the attempt records.
Since then the output shunt of the section above sinks the leak: 3.6 mV of load regulation at
ff_hot and 1.5127 V at 10 uA (schematic load_reg bench, 2026-12-24).

## 17. Limit cycle on slow silicon at 1.95 V
Symptom: in the crossing runs, the output at 1 mA read 1.5555 V at ss, -20 C and 1.567 V at ss,
85 C with 1.95 V in. After power-up it ramped from 1.1 to 1.9 V and fell back every 20 us or so.
Cause: the transient sink (entry 15). Its coupling from VSET lasted 0.5 us, long enough for the
sink and the saturated amplifier to trade VB in a slow cycle. Without the coupling the output sat
at 1.5045 V.
Fix: the sink's bias resistor is 250 kOhm, so the coupling fades in 0.25 us. The output is then
1.4991 V and 1.5045 V there. It costs the step about 75 mV of undershoot at tt (429 mV against
353 mV). The case is kept as the project row function_ss_1v95.

## 18. A slower amplifier brings the limit cycle back
Symptom: with the amplifier's loads and M7 at L 4 (and M8 at 16/1.75 to keep the output centred),
PSR at DC at ff_hot rose to 42.7 dB, but after the output bench's 0 to 1 mA step at tt and 1.95 V
the output swung between 1.01 and 1.92 V for the whole 100 us record. The small-signal margin
there was 70 deg. With the loads at L 3 the same cycle appeared on ss_cold at 1.95 V.
Cause: the cycle of entry 17. Longer loads carry more gate capacitance on VSET and VC for the same
3 uA tail, so the saturated amplifier recovers later, and the transient sink and M8 trade VB
again. The small-signal model cannot see it.
Fix: the loads stay at L 2.5 and M8 at 12/1, so PSR at DC at ff_hot stays open (attempt records).
Every sizing of the amplifier is now also run through a 100 us transient of the output bench at
1.95 V, at tt and on slow silicon.

## 19. The transient sink is unstable while it conducts
Symptom: the step rings for about 0.7 us at about 7 MHz after the load rises (tt, core extracted).
Cause: the sink is driven from VSET, which lags VSNS by about 65 deg at 10 MHz. With the sink's gm
scaled to its value at 100 uA (30 times its rest value) the small-signal model gives -20 deg of
margin at the pass gate at 1 mA and -41 deg at 3 mA; the sink acts in pulses, each removing 3-4 pC
of the 16 pC that CZ must lose.
Fix: none yet. It needs a sink driven without the amplifier, proportional to the error and not
referred to VIN (undershoot, attempt 3). CZ was cut to 25 pF (entry 20), which shortens the ringing.

## 20. Second droop at ss_hot
Symptom: at ss_hot the deepest point of the step, 0.96 V, comes about 0.63 us after the edge, with
VDDEA at 1.13 V; it set the 550 mV of undershoot there.
Cause: the sink's pulses stop with CZ still charged, and MB4's 5 uA alone then discharges it.
Fix: CZ 25 pF, with CC 4 pF to restore the light-load margin that the smaller CZ gives up
(settling, attempt 3).

## 21. Divider lag
Symptom: in a step VFB lags VOUT/2 by 15-20 ns, and nothing in the loop moves for the first 35 ns.
Cause: the divider's 250 kOhm against the input pair's gates and the wiring.
Fix: a 0.13 pF lead capacitor from VSNS to VFB (settling, attempt 2). The Verilog-A model then needed
VFB as a node of its own.

## 22. A coupled common-source sink regenerates
Symptom: with MTD used as a common-source stage coupled from VSNS and RT from ND to GT, the sink
died at 12 uA and the output fell by 1.55 V in the step (schematic core).
Cause: once MTD is cut off, RT carries GT's fall straight onto ND.
Fix: not kept (undershoot, attempt 3).

## 23. The model's step off by 13.5 % at ff_cold
Symptom: with the lead capacitor in the netlist, the Verilog-A model's undershoot was 13.5 % above
the extracted regulator's at ff_cold and 11.4 % at tt (model bench, preview sign-off run).
Cause: the model took VFB as VSNS times the divider ratio, so it had no lead, and held the
amplifier loads' and M8's gate capacitances at their operating-point values, which the step
leaves.
Fix: VFB is a node of the model with the divider's two halves, its own capacitance and CFF; the
loads' and M8's gate couplings have a channel part that follows inversion, fitted along VSET and
VC. The model bench gave 0.3-8.4 % over the five corners (the sign-off run the datasheet names).

## 24. A wider pass for ss_cold trades away ff_hot
Symptom: with the pass at 200 cells instead of 166, load regulation at ss_cold fell from 7.0 to
5.1 mV, but the margin at ss_cold, 1.95 V and 100 uA fell from 54.0 to 46.5 deg, and at ff_hot
the light-load output rose to 1.794 V and PSR at DC fell to 36.6 dB.
Cause: the wider array leaks more at the VG ceiling (entry 16). The margin's loss goes with the
larger gate load; its mechanism was not analysed in the model.
Fix: not kept (load regulation, attempt 4); the gain at ss_cold needs headroom at VB with the
compensation re-sized in the model for the larger gate.

## 25. The loop bench split the pull-up diode
Symptom: the loop bench judged 53.6 deg of margin at worst, but with the pull-up slice XMS2 kept
whole the worst margin was about 49 deg (46.6 deg on slow silicon at 1.95 V), and the loop gain at
ss_cold, 3 mA and 1.65 V fell to 30.6 dB at the gate and 29.2 dB at the VSNS break. The bench also
excited both of its regulators in one .ac run, through a shared VIN and VREF.
Cause: XMS2 is diode-connected; the bench broke the wire between its gate (pass side) and its
drain (core side), so the diode's conductance became a loop path near crossover.
Fix: XMS2's drain is on the pass side (pr_reg), and the model says the same; the bench holds one
regulator broken at the gate and at VSNS, one break excited per run, and margin.py takes the worse
break. The bench also prints Vds - Vdsat of M8, the VB sinks and M10 (headroom.py).

## 26. The transient sink regenerated in the step
Symptom: at tt (core extracted) the sink MTS, gate coupled to VSET, pulled VB from 1.10 to 0.29 V;
VG fell to 0.89 V, the input current peaked at 13.5 mA for the 3 mA step and VOUT rose to 1.78 V
during the load increase, with four or five such cycles at about 11 MHz.
Cause: entry 19: a sink whose gain follows an exponential swing of a slow node (VSET).
Fix: MTS, CT, RT and (until entry 33) the fixed sink MB4B are gone. A CTEU (ME, MEB, MEN, MES in pr_fvf; CE, RE,
RS in pr_reg) takes their place: ME's gate is coupled from VSNS, biased near cut-off through
500 kOhm, and mirrored 1:8 into VB, so its current follows the dip itself. Dev runs of the step
(schematic core, 2026-12-23): one dip, the input current 3.2-4.0 mA at every corner, no ringing
after the first 100 ns.

## 27. The CTEU from VIN cost the supply rows
Symptom: with ME and MEB sourced from VIN, the model gave 35.4 dB of PSR at DC and 16.2 dB at
100 kHz (tt, 3 mA) against 39.0 and 30.3 dB before; the schematic psr deck gave 36.3 and 16.4 dB
against 40.7 and 30.9 dB (dev runs, 2026-12-23).
Cause: a VIN-sourced device with its gate coupled to VSNS senses VSNS against VIN: below RE CE's
corner (320 kHz) GE follows GB and thus VIN only partly, and at DC ME's drain-induced barrier
lowering in weak inversion moves its current with VIN (L 2 and L 4 gave 39.2 and 40.8 dB at DC,
still 17.5 and 18.5 dB at 100 kHz, and a slower step). A shorter RE CE (100 and 50 kOhm) won
6-8 dB at 100 kHz and lost the step (468 and 657 mV).
Fix: ME and MEB in an n-well at VDDEA, like M7, and RS to VDDEA. PSR at 1.8 V and 3 mA then read
43.2-44.0 dB at DC (39.7 dB at ff_hot, 37.1 dB before) and 27.0-31.9 dB at 100 kHz, within 1 dB of
the design before the change (schematic psr deck, dev runs, 2026-12-23).

## 28. The CTEU from VDDEA let go in the dip
Symptom: with ME on VDDEA and CF at 50 pF, the step at tt fell a second time, deeper: 379 mV at
0.43 us after the edge, and settled in 4.56 us (dev run, schematic core).
Cause: VDDEA follows VSNS through RF CF (0.57 us) and drooped 0.28 V in the dip; ME's gate-source
voltage is VDDEA minus GE, so the sink faded before CZ had discharged.
Fix: CF 100 pF (RF CF 1.1 us): one dip of 329 mV at tt, settling 2.47 us. The CTEU's 1.5 uA
through RF left the output 14 mV low at tt and 1 mA (the amplifier's systematic imbalance); a
fifth of a unit at the top of the divider first centred it, and MB4B's units (entry 33) then
did so with the divider's plain ratio of two, so the extra segment went. RF at 8 kOhm instead recentred it only to 1.490 V and slowed the settling
to 4.58 us.

## 29. Fast paths that conduct at rest spend the margin
Symptom (model/loop.py on dev operating points, tt unless stated): the CTEU at MES 3 uA took the
worst margin from about 53 to 44.6 deg (100 uA) with CZ at 25 pF. Scaling the CTEU with M8
(ME 48 um, M8 48/1) gave 181 mV of undershoot and 1.07 us of settling at tt, and 5.7 deg of margin
at 300 uA. A release pull-up into VG (an NMOS gate coupled from VSNS into a PMOS mirror, with a
sink at XD) brought the release peak from 1.79 to 1.64-1.69 V and took the margin to 27.9-47.9 deg
at 300 uA at tt and 35.6 deg on slow silicon at 1.95 V and 1 mA.
Cause: each device is biased in weak inversion with a gm of I/nUt at rest, so its large-signal
help at a 100-150 mV error comes with a small-signal transconductance of the same order as M8's,
which lifts the crossover into the output and gate poles.
Fix: CZ 35 pF, which the model gives 48.4 deg at worst over the locked corners (ss_cold, 1 mA,
with MB4B of entry 33);
slow silicon at 1.95 V keeps 36.5-38.8 deg at 1-3 mA, where CZ does not help (CZ 30 pF, CC 2-6 pF,
RZ 4-6.5 kOhm and CE 0.5 pF gave 37-42 deg there; the CTEU's coupling removed gave 42.9 deg). The
release pull-up and the scaled M8 were not kept. A release element must be off at rest: the output
shunt at VB's ceiling of the plan's section 7 is the next step.

## 30. A VSET clamp against a replica of M8
Symptom: a clamp that pulls VSET down to a replica's level of VSNS minus M8's rest Vsg either
could not hold VSET against CC's kick on VC (the cross-coupled M3 lifts VSET with tens of uA) or,
made strong enough, leaked 0.15-0.2 uA at rest and moved the output by 10-20 mV; M8 still fell to
about zero in the dip (dev runs, schematic core).
Cause: in a dip VSNS itself falls by 300 mV, so M8 is cut off from its source side whatever VSET
does; holding its current would need VSET pulled down by the whole dip.
Fix: not kept. With the CTEU the overshoot cycle it was meant to stop does not occur: after the
dip the output rises without overshoot, on a plateau set by CZ's discharge while the amplifier is
saturated (settling attempts).

## 31. The release leaves VB high
Symptom: at the release the output rises to 1.79 V at tt (1.93 V on slow silicon at 1.95 V), then
falls on the divider's and the load's 12 uA through 1.5 V to 1.38 V at tt and 1.19 V at ss_cold and
1.95 V, 3-7 us later (dev runs, schematic core).
Cause: the pass is cut off within 100 ns, but M8 drives VB to within 0.2 V of VSNS, 0.45-0.9 V above
its light-load level; CZ then holds 16-32 pC that only MES's 2-3 uA at rest removes, and VG stays
above the pass's threshold until it has.
Fix: open. The output shunt at VB's ceiling (the plan's section 7) clamps the output and with it
VB's excursion; it belongs with the gate drive's range.

## 32. Ratios and dummies as drawn
Symptom: the layout review of the core found MSD drawn as one 4 um finger against MBXF's 1 um,
1:4.6 as drawn for 1:4; end dummies with one side on a signal (IBIAS, PB, NB, TAIL, VSET, VC,
VG), so that the shared strip's junction entered the extracted netlist twice; MB5 at the end
of its copies' row; XM3 and XM4 off one centroid (fingers 1, 8, 13 against 2, 7, 14); guard
rings strapped in met1 on one side only.
Cause: the rows shared diffusion between single-finger units of different drains, so a unit's
drain had to end a row, against a dummy on that net, and odd finger counts (XM3 and XM4 have
three) cannot end both sides of one diffusion on the source.
Fix: a mirror is one row of single-finger units of one W and L, each in its own diffusion,
with dummies wholly on the rail (MSD as four 1/1 units, nf=4, and MBXF one); the amplifier's
loads are two diffusions of seven fingers that end on VDDEA, with XM3 and XM4, and XM5 and XM6,
on one centroid at the break between them; every ring carries met1 and mcons all round, and
lines leave it on met2 bridges (layout/pr_core.py).

## 33. No start-up at ss_cold with the CTEU on VDDEA
Symptom: with MB4B gone and the CTEU referred to VDDEA, the output bench at ss_cold gave 0.099 V
(0.39 V at 1.95 V), the schematic and the extracted core alike (`signoff sim signoff/ldo.toml
vout --corner ss_cold --schematic` and `signoff run signoff/core.toml`, 2026-12-23).
Cause: VDDEA is the output through RF, so while the output is low the CTEU has no supply and MES
sinks nothing; M8 and the pass then hold a second operating point with VB high. MB4B was the
sink that works before VDDEA is up.
Fix: MB4B back at VB, drawn in the FVF's sink row. One unit (2/4 from NB, about 1 uA) started
the regulator at ss_cold but took 23.5 us at 3 mA against the 20 us row; two took 18.2 us and
three 16.0 us (schematic startup bench, 2026-12-23). Three, as before the CTEU, lowered VB at
ss_cold, 1.65 V and 3 mA, where it already sits near 0.08 V: the DC loop gain there fell to
28.3 dB and PSR at DC at ff_hot to 35.1 dB (sign-off run with the core extracted). Two units give
31.4 dB, 36.8 dB and 6.4 mV of load regulation at ss_cold (schematic benches), and centre the
output (1.499 V at tt) with the divider's plain ratio of two. The floor at ss_cold (review W7)
is what limits this choice. The two units and the CTEU raise the quiescent current at tt and 10 uA
from 19.7 to 20.7 uA (sign-off run, 2026-12-23), over the stretch row of 20 uA.

## 34. The CTEU's device fit put EN above ES
Symptom: with MEN and MES fitted first from VB's sinks and ME after them, the model bench's fit
failed at ss_cold and ss_hot (ME's rms error 12 % and 66 %; signoff sim of the model bench with
the schematic core, the core's layout then being redrawn).
Cause: VB's sinks fix MEN's shape but not its VT, since EN and VT move together there; at ss_hot
the MEN so fitted put EN at 1.71 V for 77 uA, above ES at 1.44 V. At tens of uA ME leaves
saturation, its drain within 0.3 V of its source, so only ME's own current pins EN.
Fix: MEN, MES, ME and MB4A's knee are fitted together, started from the sinks alone and from ME's
saturated points. The values are effective, not physical: the fit has more than one minimum, and
MEN's slope factor comes out below 1 at three corners, near 0 at ff_cold, where EN's capacitance
is then fitted at 280 pF to keep its pole. With MB4B back (entry 33) and the core extracted, the
joint fit still failed at ss_cold (43 % rms from four starts): ME's highest currents, 74 uA with
GE pulled 0.7 V down, need EN well below ES, which MEN's diode as the sinks fix it does not give.
ME is now fitted over the lower half of its range (fit.REACH), which the step's dips reach; the
model's undershoot then agrees within 4.1-12.0 % over the five corners (signoff sim of the model
bench, core extracted, 2026-12-23), 12.0 % at ss_cold, where the pass's EKV fit also reads 10-20 %
low at 3 mA near triode.

## 35. The margin on slow silicon at 1.95 V
Symptom: phase_margin_ss_1v95 read 38.3 deg at ss_cold, 3 mA (loop bench, core extracted), and
the loop model gave 38.2 deg there, 42.9 deg with the CTEU's coupling removed. A stronger CTEU
(about 4 uA at rest, M8 widened to 16 um to re-centre the output) took it to 29.7 deg.
Cause: with the pass saturated at 1.95 V its gm lifts the crossover to 13-17 MHz, above the pole
at the pass gate; M8's gm and the CTEU's rest gm at VB, times RZ, set the gain there. Cutting the
pass array's capacitance to 1 % in the model gave 51 deg.
Fix: RZ 4.2 kOhm and CX 40 pF, sized in model/loop.py with CZ left at 35 pF, because a larger
CZ (40-45 pF with RZ 3.7-4.3 kOhm) lowered PSR at 100 kHz on ff_hot to 24.3-24.7 dB in the model
against 26.2 dB. A first choice, RZ 4.4 kOhm and CX 30 pF, gave 45.7 deg in the model and 46.0 deg
on the loop bench with the schematic core, but 43.5 deg with the drawn core extracted (ss_hot,
1.95 V, 1 mA; `signoff sim signoff/ldo.toml loop --corner ss_hot`, 2026-12-24): the extracted
core reads about 2.5 deg below its schematic there. RZ 4.2 kOhm and CX 40 pF give 49.6 deg at
worst over slow silicon at 1.95 V in the model, for 4-8 mV more undershoot.

## 36. The CTEU's mirror lag and its depth of inversion
Symptom: the CTEU gave 12 uA at a 136 mV dip and 40 uA at 235 mV (tt, read from a copy of the
load-step deck with MES's current saved, 2026-12-24), against about 30 uA at 150 mV in the plan's
budget. With MEN:MES 1:16 in 1/1 units (at 4 uA of rest) the dip on ss_hot was followed by a
second of 287 mV and 6.5 mA from the input.
Cause: EN's capacitance over MEN's current at rest (about 0.33 uA) sets a lag of 10-16 ns before
the exponential takes off, and long units make it worse. At the bottom of a dip ME's current
leaves weak inversion and RS drops tens of mV, both of which flatten the exponential.
Fix: MEN:MES 1:16 in units of 1/0.5, ME 24 um against MEB's 192 um (an eighth), so ME rests near
0.17 uA and stays in weak inversion at 100 uA out, and RS 1.7 kOhm. At the same rest current as
before the undershoot fell from 335 to 276 mV at tt (schematic core, dev runs). L 0.5 raises
MES's output conductance at VB, which costs about 1 dB of PSR at DC: 39.1-39.6 dB at the corners
but ff_hot (35.6 dB there) on the schematic core, against 40.2-41.3 dB in the last sign-off run;
load regulation reads 4.6-6.0 mV away from ss_cold and ff_hot, and 7.2 mV at ss_cold (schematic
psr and load_reg decks, dev runs, 2026-12-24).

## 37. Rest current bought with the margin or the DC gain
Symptom: every variant that raised the CTEU's rest current to about 4 uA reached 238-274 mV of
undershoot, and each lost a row: the margin on slow silicon at 1.95 V (29.7 deg), or, with M8's
share of that current supplied from VIN by a mirrored source so that M8's gm fell to 37 uS, the
loop gain at ss_cold, 1.65 V, 3 mA (24.2 dB), PSR at 100 kHz on ff_hot (21.4 dB), load
regulation (7.7 mV at tt), start-up at ss_cold (22.1 us) and the output's spread over 30
mismatch samples (up to 1.666 V). Doubling M10 brought the loop gain at ss_cold back (32.5 dB in
the model) and lowered VG's ceiling on hot silicon at 1.95 V (AG 2.7 dB at 10 uA on ss_hot).
Cause: the CTEU's rest current sets both its reach in a dip and its transconductance at VB; M8
carries it, and M8's gm sets the DC loop gain where the VB sinks leave saturation (review W7) and
the loop gain at 100 kHz.
Fix: not kept. The CTEU rests at the old 2.7 uA (entry 36); the records are undershoot attempts
8 and 9.

## 38. The CTEU's own loop rings at the dip's bottom
Symptom: at tt the dip reaches 235 mV at 41 ns, recovers to 1.33 V and falls to 278 mV below the
light-load level at 80-100 ns, with VB swinging between 0.86 and 0.58 V and MES between 35 and
87 uA (schematic core, copy of the load-step deck with the inner nodes saved, 2026-12-24).
Cause: while M8 is cut off and the amplifier is saturated, the loop closes through the CTEU. The
loop model with M8 and M1 off and the CTEU at 10 and 25 times its rest current gives 47.5 and
26.9 deg at tt and 3 mA, and 35.9 and 19.5 deg on ss_cold at 1.95 V (model/loop.py). Its excess
phase sits at the pass gate.
Fix: open. RS at 2.5-6 kOhm, which bounds the CTEU's gm at the bottom, raised the undershoot by
6-30 mV; a lower RZ raises the loop's margin and the undershoot together (undershoot attempt 7).
## 39. A replica of VSET barely moves at the ceiling
Symptom: a replica of M8 (four of its fingers in series, an eighth of it) against one MB4B unit,
into NSH and a 160/1 shunt, held the output at 1.568 V at ff_hot, 1.95 V and 10 uA (op run of
pr_ldo, 2026-12-24).
Cause: near the ceiling the amplifier's VSET side compresses: VSET was 1.103 V there against
1.101 V at 3 mA, while VC went from 1.142 to 1.396 V. The replica's current, and with it the
threshold, moves with M8's Vsg, which changes 12 mV for 6.6 mV of output (ideal-sink runs of the
section above); a ratio of 1.6 between replica and sink left 57 mV of Vsg to find.
Fix: read M8's Vsd (VB against VSNS), which moves 16 times the output (the section above).

## 40. A detector on VSET cost margin
Symptom: a detector with its gate on VSET and its source on VB (six of M8's fingers) held the
ceiling, but the margin at ss_cold and 1 mA fell from 52.5 to 47.8 deg and at tt and 300 uA from
54.6 to 51.3 deg (schematic loop bench, 2026-12-24).
Cause: VSET, the amplifier's output, carries little capacitance of its own. A plain 100 fF on it
gave 45.9 deg at ss_cold and 1 mA to VSNS, 46.9 deg to VB and 50.1 deg to ground; the same 100 fF
from VB to VSNS gave 52.6 deg, no loss (dev loop bench runs, 2026-12-24).
Fix: MDT's gate is on VR, a diode reference of the block's own from VSNS; VSET is not touched.

## 41. One threshold for fast silicon and for hot typical silicon
Symptom: with the threshold at 0.21 V of M8's Vsd, ff_hot gave 4.3 mV of load regulation but tt,
85 C gave 9.8 mV; at 0.28-0.30 V tt, 85 C gave 5.4 mV but the shunt took 3.3 mA at ff_hot, 1.95 V
and 10 uA, and the load step's input current there peaked at 6.56 mA against its 6 mA row (op
runs; schematic load_step bench at ff_hot, 2026-12-24).
Cause: at ff_hot the 3 mA point itself sits at 0.26 V of Vsd, so the light-load output matches it
at a small Vsd; at tt and 85 C the loop's own gain falls between 0.6 V (3 mA) and 0.3 V of Vsd by
about 4 mV. A fixed threshold serves one or the other, and at the same VB the fast pass leaks ten
times more. A shunt that still conducts 3.3 mA when the load steps to 3 mA adds to the input.
Fix: the droop diode returns about 1/8000 of the shunt's current to MDT, so the threshold falls by
nUt per e-fold of shunt current above 0.2 mA: 0.32 V at the small currents of tt, 85 C, 0.23 V at
ff_hot, where the shunt settles at 2.27 mA (5.5 mA without the droop) and the step's input peak
is 5.50 mA. The droop passes about 0.3 uA through MDT at ff_hot, which M8 must supply from VB:
about 2 mV of the 3.6 mV left there.

## 42. The detector's source junction at power-up
Symptom: with MDT in M8's n-well (VSNS), start-up at ss_cold and 3 mA took 18.76 us against
18.19 us before the block, and the iq bench at tt read 1.07 uA in the shunt at 40-50 us: NSH had
been charged to 0.48 V during the ramp and fell at 1.7 mV/us (schematic startup and iq benches,
2026-12-24).
Cause: during the ramp VB rides above VSNS on CZ (0.57 V against 0 V at ss_cold, 8 us), which
forward-biases MDT's source junction into the n-well and drives NSH; only the 25 nA reference
removes the charge.
Fix: MDT in an n-well of its own, on VB. Start-up at ss_cold and 3 mA is 18.2-18.3 us again; the
shunt at tt reads 0.04 uA at 40-50 us in the iq bench, and 20 pA at rest (op run).

## 43. NSH too slow for the power-up at ff_hot
Symptom: with NSH at 10 pF the start-up at ff_hot and 10 uA peaked at 1.617 V against the 1.6 V
row (schematic startup bench, 2026-12-24).
Cause: the output follows the ramp until VG, rising from VB, falls behind VIN; the pass then
overshoots the output while MDT, at a few uA with VB at VSNS, charges NSH at 0.4 V/us. NSH reached
0.64 V only at 11 us, after the peak.
Fix: NSH at 2.5 pF: 1.518 V (5 pF gave 1.528 V). MDT itself is the start-up charge path: its
current grows e-fold per nUt as VB nears VSNS. The shunt's own loop still crosses near 80 kHz
with 116 deg (model at ff_hot, 10 uA), and the step at ff_hot settles in 0.97 us against 1.13 us
at 10 pF.

## 44. A narrow device without an operating point
Symptom: with the droop diode as one nfet_01v8 of 0.42/20 um, ngspice found no operating point of
pr_ldo at ss_hot, 1.95 V and 3 mA ("singular matrix" at the device's source node), and 0.42/27 um
had no model bin (op runs, 2026-12-24).
Cause: not analysed; the narrow bins of nfet_01v8 end near 20 um of length and misbehave with the
device cut off.
Fix: the droop diode and the reference sink are series units of MB4B's 2/4, as the mirrors are.

## 45. The pass-gate break read -115 to -150 deg at ff_hot
Symptom: with the shunt conducting, the loop bench's phase margin at ff_hot read -115 deg at
10 uA (and -150 deg with the next sizing) while the VSNS break gave 77-83 deg; at tt and 1.95 V,
10 and 30 uA, where the shunt carries 46 uA, the gate break read -112 and -118 deg (schematic
loop bench, 2026-12-24).
Cause: the shunt's loop closes around the output through VB and NSH and does not cross the gate
break. Tian's return ratio there is the main loop's with the shunt's loop closed: |T| is below one
at DC and rises through one near 20 kHz with its phase leading, which margin.py folds to a
negative margin. Only the VSNS break cuts every loop.
Fix: margin.py judges only the breaks that every loop passes, by a rule on the return ratios: a
break whose |T| at DC is below one while another break's is above one is not passed by every
loop; its figures are printed with a note and not judged (tests/test_margin.py holds a known
case, both orders, an unstable outer loop that still fails, and a break that cannot be read).
At ff_hot the gate's |T| at DC is now 1.05 and both breaks are judged, 75.2 and 78.9 deg; at tt,
1.95 V the gate break is printed and not judged (-8.1 dB at DC), and VSNS gives 57.1 deg.

## 46. The detector costs PSR at ff_hot
Symptom: PSR at DC at ff_hot, 3 mA and 1.8 V fell from 36.84 to 35.93 dB, with the shunt off
there (schematic psr bench, 2026-12-24).
Cause: MDT conducts 8 nA from VB with M8's Vsd at 0.45 V, 0.16 uS of transconductance at VB
against M8's 1.23 uS of output conductance, so the FVF's gain at VB falls about 9 %. With MDT's
source on ground the bench read 36.84 dB again.
Fix: open; the row was already missed there by 3.2 dB (review Y9): the loop gain at ff_hot and
3 mA, or a gate drive that follows VIN at DC, sets it, not this block.

## 47. The floor at ss_cold, 1.65 V and 3 mA
Symptom: with the CTEU of entry 36 load regulation read 7.2 mV at ss_cold and 6.0 mV at ss_hot,
and the loop bench 31.1 dB of loop gain at ss_cold, 1.65 V, 3 mA, with VB at 0.08 V, the VB sinks
36 mV and M10 9 mV below saturation (schematic load_reg and loop benches, 2026-12-24).
Cause: at 1.65 V and 3 mA the pass is in triode, so the follower's bias slice carries two to
three times its share and M10 12 uA; VG must reach 0.70 V, which leaves VB only what M10's Vsg
at that current does not take (review W7, X4).
Fix: the follower's load-following sink at 1:8 of the slice (MSD eight units against MBXF's
one): VB 0.10 V, loop gain 35.7 dB, load regulation 5.6 mV at ss_cold and 5.7 mV at ss_hot,
follower margin 77-87 deg, margin on slow silicon at 1.95 V 50.3 deg at worst (schematic benches,
2026-12-24). The sinks and M10 are still 11 and 6 mV short of saturation there. M10 at 144 and
192 um (with the 1:8 sink) raised VB to 0.12 and 0.14 V and the loop gain to 40.1 and 42.6 dB,
but lowered VG's ceiling on hot silicon: the ceiling shunt took 2.9 and 3.2 mA at ff_hot, 1.95 V
and 10 uA against 2.5 mA, and the load step's input current at ff_hot peaked at 6.19 mA against
its 6 mA row. Not kept.

## 48. The release shunt fired at the onset of regulation
Symptom: with the hold (RR CR) fed only from the reference replica, start-up fired the shunt:
1.1 mA at 13.1 us at tt and 10 uA, with the start-up peak at 1.521 V against 1.513 V and settling
at 12.3 us against 10.3 us; 0.61 mA at 20.8 us at ss_cold and 3 mA. A 1 us hold did no better
(1.06 mA, 1.538 V at tt) (dev runs of the start-up deck with the release's nodes saved, schematic
core, 2026-12-24).
Cause: the replicas carry nothing until the amplifier takes hold, then M8's current rises to its
rest level and past it within about 1 us, as it does in a release. The hold starts from zero and
lags by several time constants whatever its length, so MNS sinks far less than MR2 gives.
Fix: MPZ lifts the hold to the supply while RLZ, the supply through RY CY (5 us), trails the ramp
by more than a threshold; the hold then falls back to the replica's level from above, where MNS
sinks more than MR2 gives. At 1/1 (with a 15 us hold) MPZ lifted the hold only to 0.33 V at
ss_cold, and the shunt took 2.2 mA at 17.6 us with the output dipping to 1.40 V at 10 uA; at
4/0.5 it reaches the supply by 11 us. With the block, start-up settles 0.08-0.55 us sooner at tt,
ss_cold and ff_cold; the peak at 10 uA is lower and that at 3 mA 0.4-0.9 mV higher, so each
corner's worst is no higher (schematic start-up bench at each corner, 2026-12-24).

## 49. A hold ratio of 1.33 fired the shunt after the dip
Symptom: with MNS:MNA at 4:3 the shunt drew 16-20 uA at tt and 28-37 uA at ff_cold as the output
came back from the 10 uA to 3 mA dip (dev runs of the load step, schematic core, 2026-12-24).
Cause: the dip cuts MR1 off for about 1 us; RLA falls by about 0.18 V and the hold droops by
about 37 mV in that time. The held sink, in moderate inversion, then sinks 20-30 % less, under
MR2's rest current at a ratio of 1.33.
Fix: 3:2 (1.5). The shunt stays below 0.06 uA through the dip at tt and ff_cold, and the step's
peak is 1.5-2.5 mV higher than at 1.33.

## 50. The replicas' gate charge cost margin at 1-3 mA
Symptom: with both replicas' gates on VSET the loop bench at ss_cold, 1.95 V gave 37.8 deg at
3 mA against 39.3 deg without the block, and 40.5 against 42.2 deg at 1 mA; 56.0 against 56.9 deg
at tt and 3 mA (signoff sim of the loop bench, schematic core, 2026-12-24). The loop model agreed
(37.1 against 38.2 deg).
Cause: each replica adds half of M8's gate charge between VSET and VSNS. In the model, the
replicas without their charge gave 38.8 deg; without their transconductance, 36.6 deg.
Fix: MR1, which only sets the hold's level, has its gate behind RG, 500 kOhm in pr_reg. RG and
MR1's gate charge then form a lead on VSET: the model gives no load below the margins without the
block at tt, tt at 1.95 V and slow silicon at 1.95 V (300 kOhm fell 0.1 deg short at ss_cold,
1.95 V and 300 uA). The bench gives 43.0 deg at ss_cold, 1.95 V and 3 mA and 44.9 deg at 300 uA
(44.9 deg without the block), and 55.5 deg at worst at tt. MR2 behind the same resistor lost
8-27 mV of the step's peak, so its gate stays on VSET.

## 51. One 1:192 mirror left the release at 1.6 V
Symptom: with the excess driving one diode mirrored 1:192 (units of 0.5/0.6) into the shunt, the
step's peak was 1.595 V at tt and 1.582-1.607 V over 30 mismatch samples, and 1.618 V at ss_hot,
1.95 V (1.605-1.632 V over 30) (signoff sim of the load step, schematic core, --samples 30,
2026-12-24). The shunt took 0.1 mA only 53 ns after the release edge started, and the output rang
at about 18 MHz, with a second peak at the edge's end.
Cause: the excess is MR2's rise over 1.5 times its rest, a few uA within 40 ns of the edge, so
1.4-1.7 mA needed a ratio near 200, and 192 gates (about 0.5 pF) sat on the excess's own node: it
charged late, and its pole lagged the loop that the shunt and the output capacitor close. Ratios
of 48-384, units of 0.5-2 um, hold ratios of 1.25-2, a degenerated or low-Vt shunt and a
capacitor from VSNS to RLK did no better (dev runs, schematic core); with no threshold at all the
peak was still 1.576 V at tt.
Fix: three mirrors. The excess goes into MKD (0.5/1), mirrored 1:4 by MNG, turned round 1:4 by MPD
and MPM from VIN, and mirrored 1:32 by MK into MSH, so RLK carries about 50 fF and the shunt takes
1 mA 37 ns after the edge starts. A gain of 512 holds the output without ringing; 1024 rang again
(1.587 V at tt, 1.614 V at ss_hot, 1.95 V). Without MKB, a 1 uA unit from NB at RLM, what MPM leaks
at rest came through the last mirror as 19-20 nA at tt and 89-108 nA at ss_hot, 1.95 V; with it the
shunt rests at 0.77 nA or less. The peak is now 1.562 V at tt and 1.546-1.573 V over 30 samples,
1.578 V at ss_hot, 1.95 V and 1.562-1.591 V over 30 (signoff sim, as above).


## 52. The model bench failed on the CTEU in short units
Symptom: after the CTEU's resize (entry 36) the model bench ended with "ngspice failed in
model_step" at tt, ss_hot and ff_cold, and with "CTEU fit failed from every start" at ss_cold
(`signoff sim signoff/ldo.toml model --corner tt|ss_hot,ff_cold|ss_cold`, core extracted,
2026-12-24). Where the fit ran, its CTEU was far from the devices: MEN's slope factor 0.89 at tt
and 0.65 at ff_cold (VT 0.17 V there), ME's IS 1.8 mA at tt and 12 mA at ff_cold with TH of
600-13400 /V; at ff_hot MB4A's length modulation came out at 2.7e28 /V.
Cause: three apart. The load-step bench now reads VDDEA, ES and RS inside the regulator, and the
fit ran its control lines on the model too, which has no such nodes. MEN and MES in units of
1/0.5 leave weak inversion at a few uA: read inside the core at tt, EN sits at 0.58 V at ME's
0.17 uA of rest, 0.83 V at 10 uA, 1.00 V at 30 uA and 1.35 V at 100 uA, nearly linear at the top,
with ES at 1.45 V. The model's MEN had no mobility loss and EN was not read, so the joint fit
bent MEN's slope and ME's shape to reach ME's triode; at ss_cold every start ended with MEN's
slope factor below 0.5, which the fit refuses. At ff_hot M7 is nearly off at light load and
MB4A carries 3 nA against MB4B's 2.2 uA, which the model gave no length modulation, so MB4A's
slope was not defined.
Fix: the model's step deck leaves out what reads the regulator's inner nodes. EN is read inside
the core (ME's far end, found in the netlist); MEN and MES carry a mobility loss (TH_EN) and are
fitted on MEN's diode over EN and VB's sinks over VB and EN, and ME on ES less EN from a tenth of
its rest current to half its highest, without a mobility loss, the range of the step's dips (ME
peaks at 8.7 uA, EN 0.79 V, in the circuit's step at tt). MB4B takes MB4A's knee and length
modulation, its current given at GB as MEBN's is. The fit now gives MEN 1.4-2.2 uA, 0.61-0.70 V,
slope 1.44-1.58 and TH 1.0-1.8 /V, K_ES 15.2-16.8, ME 5.0-6.2 uA, 0.27-0.65 V, slope 1.6-2.0,
K_MB4A 1.87-2.25 (two units over MB5) and MB4A's length modulation 0.05-0.15 /V. The model
bench gives 7.1, 6.4, 6.9, 6.0 and 3.9 % at tt, ss_cold, ss_hot, ff_cold and ff_hot, the model's
undershoot 284, 263, 314, 253 and 313 mV against the extracted regulator's 305, 281, 337, 269
and 325 mV (signoff sim of the model bench at each corner, core extracted, 2026-12-24). The
model still settles 0.39 us late at ss_cold (2.72 against 2.33 us) and peaks 72 mV high after
the release at ff_cold (1.889 against 1.817 V). A trial step of the fit that overflowed printed
numpy's warning, whose source line the sign-off read as a figure; such steps print nothing now.

## 53. EN's wiring ran beside VB's
Symptom: EN, the CTEU's mirror node, carried 30.4 fF of extracted wiring, 16.7 fF of it to VB; with
pr_ceiling drawn, the load step at tt and 1.8 V undershot 311 mV with the core extracted against
280 mV on the schematic (`signoff sim signoff/ldo.toml load_step --corner tt`, with and without
--schematic, the first on a build of the core with pr_fvf's previous routing, 2026-12-24).
Cause: each MES unit's gate line ran 0.2 um beside its drain line, on VB, from the row to EN's
track four levels up the channel over the sink ring, and the two crossed the ring on bridges
0.14 um apart; ME's drain reached EN by a second track and a jumper.
Fix: EN on a track inside the ring, just over the MES/MEN row, which is 1 um lower than the MB4
row beside it, so that EN's lines are 0.5 um long and MES's drains bridge the ring above it; ME
stands over the free column at that row's end and drops its drain to the track on one bridge.
EN carries 15.1 fF (4.3 fF to VB), and the same bench reads 300 mV at 1.8 V and 265 mV at 1.95 V,
against 311 and 281 mV before. Of the 20 mV still between the extracted core and the schematic,
pr_ceiling's wiring makes 2.7 mV: with the other four blocks extracted and pr_ceiling as its
schematic the step reads 297 mV (dev run of the same deck, 2026-12-24).

## 54. The model bench stopped on the output shunts
Symptom: the model bench ended in fit.py with "pr_reg: xrr on ['rla', 'rlf'] is not a passive the
model places" at every corner (`signoff sim signoff/ldo.toml model --corner C --schematic`,
2026-12-24).
Cause: the model had neither shunt: pr_core's ports NSH, VSH, RLA, RLF, RLZ, RLG and VOC and
pr_reg's RR, CR, RG, RY, CY, CSH and their wire loads had no place in it. VSNS also feeds MR1, MR2 and VR's
diode now, 3.0, 3.4 and 0.5 uA beside M8's 5.7 uA at tt (op of the core block), which the fit of
M8 from VSNS's current would have read as M8's.
Fix: both shunts are in the model as their devices. Ceiling: MDT from VB into NSH, its overdrive
V_CE less M8's Vsd; NSH holds MCS (a fixed sink with a knee), the droop diode MF, CSH and MSH's
gate, whose channel part follows inversion; MSH sinks from VOUT on NSH. Release: MR1 and MR2 at
K_R of M8, MNA at RLA, the hold RLF through RR and CR, MNS at K_NS of MNA on RLF against MR2 at
RLK, the diode MKD, MNG into the PMOS diode MPD at RLP, MPM into MK against MKB at RLM, MSH at K_SR
of MK, and MPZ with RY and CY. The fit runs pr_core with its ports held and reads each of the
shunts' devices on its own terminals (found in the netlist by the nets it joins), the inner nodes'
capacitances from the kit's charge matrices where the release's shunt takes 1 mA, and takes what
the shunts draw at VSNS and VB out of M8's and VB's sinks' fits. With entries 55-58 the model
bench gives 6.2, 10.7, 4.2, 7.1 and 2.4 % at tt, ss_cold, ss_hot, ff_cold and ff_hot: the model's
undershoot 259, 244, 282, 234 and 120 mV against the transistors' 276, 273, 295, 252 and 117 mV,
its step peak 1.569, 1.548, 1.571, 1.561 and 1.626 V against 1.572, 1.553, 1.573, 1.556 and
1.623 V (same runs, schematic core). The model still settles 0.41 us late at ss_cold (2.71
against 2.30 us), and at ff_hot its light-load output is 7 mV high (1.524 against 1.517 V, the
shunt's input current 2.74 against 2.67 mA).

## 55. One ratio for the turn-round mirror
Symptom: with MPM taken as K_PM of MPD and MPD without length modulation, the fit stopped on "MPM:
ratio 3.898, rms relative error 0.113" at tt; along the sweep MPM carried 3.4 to 5.8 times MPD's
current (dev run of model/fit.py's block runs on the sign-off's netlist, schematic core,
2026-12-24).
Cause: MPD and MPM are low-Vt units of L 0.5: MPM's Vsd ran from 0.54 V (RLM at 1.26 V, near
triode) to 1.13 V against MPD's 0.63-1.1 V. MNG against MKD (3.8-4.5) and MSH against MK
(32.4-34.8) showed the same at L 1 and L 0.6.
Fix: each diode is fitted together with its mirror (fit_copy): the device's is, vt, n and length
modulation, and MK's mobility loss, from both currents, so that the mirror's length modulation
and triode come from the device's own equation. MPD's length modulation comes out at 0.45-0.66 /V
and K_PM at 3.78-4.25 over the five corners.

## 56. NSH swept past VB
Symptom: at ss_cold the fit stopped on the ceiling's MSH ("0 points for a 6-parameter device"),
NSH having been swept only up to VB (0.48 V there). Swept to 1.2 V with VB at its own voltage,
the fit of NSH's sinks failed (rms 0.135, the droop diode's IS at 6e10 A) (signoff sim of the
model bench at ss_cold, schematic core, and dev runs of the fit, 2026-12-24).
Cause: above VB, MDT's drain junction into its well, which is on VB, conducts into the held NSH
and MDT's channel turns round: 1.0-6.3 uA at NSH 1.08-1.2 V at ss_cold. Below VB the droop diode
at ss_cold does not conduct enough to be read.
Fix: NSH is swept to 1.2 V with VB held at VSNS, where the junction stays shut; MDT's channel
current, read on its terminals, is added back to NSH's port current. The junction is not in the
model: it opens only with NSH above VB, which the load step does not reach.

## 57. MDT's junction read as a sink at VB
Symptom: at ff_hot the CTEU's fit failed as in entry 52 ("CTEU fit of MEN and VB's sinks
failed", MB4A's length modulation at 2.7e28 /V) (signoff sim of the model bench at ff_hot,
schematic core, 2026-12-24).
Cause: the core block holds NSH at its own 0.93 V while VB is swept down to 0.05 V; MDT's drain
junction then carries up to 0.26 mA from NSH into VB, which the fit read as VB's sinks giving
current back. MDT's channel current read on its terminals misses it (78 nA there).
Fix: MDT's whole draw on VB is read from NSH's port over the VB sweep, with its channel current
at VB's own voltage as the base, and taken out of VB's sinks.

## 58. M10 in weak inversion at ff_hot
Symptom: at ff_hot the fit then stopped on MBX ("MBX fit failed: rms 0.316"): what XD's sweep left
for MBX rose from 0 to 8.7 uA (dev run of the fit, schematic core, 2026-12-24).
Cause: with the ceiling shunt holding VB at 1.29 V, M10 has 0.14 V of Vsg at ff_hot, in weak
inversion, where its drain lowers its threshold: its current fell from about 14 to 4 uA as XD
rose, which the model's length modulation alone did not follow.
Fix: M10 carries SIG_M10, its threshold lowered by its drain, fitted at 0.037-0.048 over the five
corners (its length modulation then fits near zero). The known-answer tests of the follower
still hold with it free.

## 59. The drawn release shunt's nodes slowed the release
Symptom: with pr_release drawn, the load step's peak read 1.598 V at tt with the core extracted
against 1.572 V on the schematic; RLK carried 27.5 fF of extracted wiring and RLM 159 fF, 83 fF of
it to VOC (`signoff sim signoff/ldo.toml load_step --corner tt`, with and without --schematic,
the first on a build of the core with the release's first routing, 2026-12-24). The shunt took
its first milliampere about 8 ns later than on the schematic. Dev runs of the same deck with
wiring taken out of the extracted netlist gave 1.572 V with none, 1.576 V without that on RLK,
RLM and RLP, 1.582 V without RLK's alone and 1.592 V without RLM's alone (on a later build, RLK
23.9 fF, RLM 129 fF, peak 1.597 V).
Cause: RLK ran from MR2, in M8's row, down pr_fvf's channel, across the bus and over the
release's p-ring to a 46 um track among the hold's tracks; the lower shunt row's 96 gate lines ran
under the 2.8 um VOC bar, and the RLM tracks lay 0.14 um from it.
Fix: RLK leaves M8's well on the bus side, its risers stand over each other, and in pr_release it
runs on a track inside the ring just over the hold and excess rows; each shunt row's gates reach
RLM on a track between the row and the bar, 0.5 um from it. RLK carries 18.1 fF (11.2 fF on the
release's side, 2.4 fF on each riser and 2.4 fF by MR2) and RLM 118 fF (40 fF to VOC). The peak
reads 1.592 V at tt and 1.611 V at ss_hot and 1.95 V, against 1.572 and 1.590 V on the schematic
(same bench at tt and ss_hot, 2026-12-24). Open: the row step_peak_ss_1v95 misses at ss_hot with
the core extracted. What is left of RLK's wiring is the span of the hold's three MNS units and
the excess's mirror (46 um) and the tier between M8's row and the release.

## 60. EN's drop on the sink ring, and two via2s of one net
Symptom: with M8's row grown by the replicas, LVS of the core found EN on VSS; with the core in
two tiers, KLayout's DRC found a via2 of 0.2 x 0.23 um on the bus (via2.1a) (`signoff run
signoff/core.toml`, 2026-12-24).
Cause: EN's drop column was the free x nearest EN's lines on a 50 nm grid counted from the
leftmost line; M8's row moved that origin, the free gap beside the MES/MEN row fell off the grid,
and the nearest column was at that row's far end, on the ring's side. Two risers of RLA, one from
each tier, took places 30 nm apart and landed two via2s on one place of the bus.
Fix: EN's drop is the middle of the gap between the MB4 row's last line and the MES/MEN row's
first, as in entry 53; a riser keeps clear of every column of the other tier, of its own net too.

## 61. The latch bench's sweep fell back on gmin stepping
Symptom: with both shunts in the drawn core, some samples of the latch bench took 5-10 minutes,
and the no_latch row's 150 samples held the sign-off run for 37 minutes; ngspice's log showed
"dynamic gmin stepping" at each point of both sweeps in those samples (the sign-off run of the
regulator, and copies of its decks run alone, 2026-12-24). A first fix, the sweep over +-15 mV in
100 uV steps, a third of the points, left it: in a later sign-off run 12 of the first 38 samples
fell back at all 602 points and 5 at some, 4 minutes a sample, about 85 minutes for the row; dev
copies of tt and ss_hot sample 1 took 235 and 241 s (2026-12-25). itl2 at 500, rshunt at 1e12
Ohm, gmin and pivot tolerances, gear integration and noopiter changed nothing.
Cause: two things together. The sign-off runs ngspice with ngbehavior=hsa, and in HSPICE
compatibility ngspice solves each point of a dc sweep as a fresh operating point from the
devices' junction guesses, not by Newton from the point before: sweeping a source that nothing
depends on costs as many iterations at every point as at the first (20 on this deck), where the
default mode takes 2 at each later point (a small test deck). In this bench the follower's loop is
open: VB is held, VG drives nothing but the follower and XD sits on XG without CX. From the
junction guesses Newton cycles in that loop: with gmin and source stepping off the operating point
failed with VG at 1.64 and -0.74 V and XD at 3.46 and 0.77 V in its last two iterations, every
other node settled. The follower's sink current decides whether a sample meets the cycle: with
mismatch on XMP2 (PB to NB) alone or on one MBX unit alone the sample falls back, with mismatch on
all devices but XMP2 it does not, and 0.5 nA into or out of XD tips one sample either way (dev runs
of tt sample 1 with the mismatch of single devices switched off); 1 nA into SLICE, through MBXF,
tips it too. Holding SLICE at 0-0.2 V (MBXF stays off), NSH or RLA leaves VG and XD as they were;
taking the ceiling shunt out of the netlist seemed to cure it only because removing devices changes
the mismatch draws of all that follow; and no iteration or gmin setting helps a point that
restarts. The denormal values at SLICE and its diode's body nodes (1e-312 V) are what gmin
stepping leaves on a node that carries no current, not a cause.
Fix: the bench ramps the input in a transient, -15 to +15 mV and back, 3 s a leg, steps of at most
10 ms (0.1 mV of input), and writes each leg on a 10 uV grid for latch.py. A transient carries each
state to the next time point in any compatibility mode, so the down leg starts from the state that
the up leg left, as the measurement means; there is one operating point, at -15 mV. The ramp's lag
reads 1.4 uV of hysteresis at 3 ms a leg and 0.2 uV at 30 ms (tt sample 1); from 3 s on what is
left is the solver's own, the same at 30 s a leg (0.239 and 0.234 uV in ss_cold sample 9). Offsets agree with the dc sweep's within 1.1 uV and gains within 0.003 dB (dev
runs of tt samples 1, 4 and 5 against the sign-off's dc runs). The planted beta of 1.25 reads
10.3-12.7 mV at tt and 11.7-14.3 mV at ss_hot over samples 1-4, core extracted (`signoff sim
signoff/ldo.toml latch --corner tt,ss_hot --samples 4`, bench entry with as_printed, 2026-12-25);
on the schematic core tt sample 1 reads 11.94 mV against 11.96 mV from the dc sweep.
Runs: `signoff sim signoff/ldo.toml latch --corner tt -j 3` and `--corner ss_hot -j 3` (2026-12-25)
took 89 and 85 s for 30 samples each, three at a time, 5.5-9.9 s a sample at ss_hot; 42 of the 150
samples of all corners fell back on gmin stepping once, at the operating point, none later.
Hysteresis 0.0009-0.089 uV at tt and 0.0013-0.087 uV at ss_hot; over all five corners, 150 samples
in 277 s, at most 0.24 uV (ss_cold sample 9), offsets within 8.7 mV. The tool reads such small
figures as printed in the wrong unit and leaves both rows "not measured" until the latch bench's
entry in signoff/ldo.toml carries as_printed = ["hysteresis_mv"]; with it (a copy of ldo.toml)
no_latch and no_latch_short are met.

## 62. The release shunt held a cycle after a slow power-up
Symptom: at ss_cold and 10 uA, with the core extracted, the output never came to rest after a
25 us supply ramp: 1.452-1.536 V at about 8.7 MHz to the end of a 106 us run, the release
shunt's mirror gate RLM between 0.50 and 0.90 V every cycle and the input current 130-185 uA.
The same cycle, 84-93 mV pp, followed 20 and 50 us ramps, a brown-out to 1.2 V for 10 us with
1 us or 10 us edges (ss at 1.65 and 1.8 V, tt at 1.65 V, all at -20 C), the bias arriving 20 us
after the supply, and the 10 us ramp with passives low on slow silicon (dev runs of the
start-up deck with the release's nodes saved, 2026-12-24; `signoff sim signoff/ldo.toml startup
--corner ss_cold --at iload=1e-5 --at ramp=25e-6` failed with "it never settles").
Cause: MPZ's hold-off engages only while RLZ trails a supply that rises faster than about
15 us. On a slower ramp the hold (RLF) is still near 0 V when M8's current comes up, so the
onset of regulation fires the shunt. Once it fires, the loop's answer to the shunt's own
current (1.1 mA at its peak) raises M8's current by more than half again within one cycle, and
at 10 uA on cold slow silicon M8's rest current is small, so the detector fires again each
cycle. The hold follows over 5 us and never catches up.
Fix: MLH, a 0.42/2 low-Vt PMOS from VIN into RLF with its gate on RLP, puts about a
nineteenth of MPD's current into the hold while the shunt fires. A firing that lasts lifts its
own threshold: the onset of regulation after a 25 us ramp fires the shunt from 28.0 to
42.5 us, and every case above comes to rest, 0.01 mV pp or less in its last 10 us (dev runs as
above, with MLH added to the extracted core). With MLH drawn, the 25 us ramp settles in
41.6 us and rests at 0.003 mV pp (same signoff sim, 2026-12-24). A release keeps
its clamp: the step's peak moved by 0.1-0.6 mV at tt, ss_cold, ss_hot and ff_cold and on ss
silicon at 1.95 V, and by 4.1 mV at ff_hot, where RLP's extra 2 fF of gate and wiring slows
the shunt's turn-on (1.6481 against 1.6440 V; `signoff sim signoff/ldo.toml load_step`, core
extracted, 2026-12-24). Stronger lifts cut the release's clamp short: 0.42/1 gave 1.600 V at
tt and 1.607 V at ss_hot, 0.42/0.5 1.689 V at tt. A fixed 1-2 uA offset at RLK raised the
clamp's level (1.605-1.615 V at tt), and pulling RLZ down from RLM, so that MPZ re-engaged,
ended the clamp within 0.5 us and let the output rise to 1.775 V at tt (dev runs of the same
decks, core extracted with the device added, 2026-12-24).

## 63. The model bench took MLH for a finger of MPM
Symptom: with MLH in pr_release, the model bench ended in fit.py with "RLM is ['rlf', 'xrel.rlm']
in pr_core, not one inner net" (`signoff sim signoff/ldo.toml model --corner tt --schematic`,
2026-12-24).
Cause: the fit found MPM as the device whose gate is RLP and whose channel is off RLP; MLH shares
that gate and runs from VIN to RLF, so MPM's drain read as two nets.
Fix: MPM is the device on RLP's gate with neither RLP nor RLF on its channel, MLH the one from VIN
to RLF. MLH is a device of its own in the model (IS, VT, N), fitted along the fire sweep with its
drain at RLF's held level: 37, 42 and 42 nA, 0.43, 0.64 and 0.21 V, 1.63, 1.79 and 1.67 at tt,
ss_cold and ff_hot. The model bench gives 6.2, 10.7 and 2.4 % there: the model's undershoot 259,
244 and 120 mV against the transistors' 276, 273 and 117 mV, its step peak 1.570, 1.548 and
1.626 V against 1.572, 1.554 and 1.623 V (the same bench at each corner, schematic core,
2026-12-24).

## 64. A restart after a power-down was slower than a start from cold
Symptom: at ss_cold and 3 mA the output came within 1 % 21.4 us after a 10 us supply ramp that
followed a power-down (on 49 us, down in 10 us, off for 200 us), against 19.0 us from cold
(`signoff sim signoff/ldo.toml restart --corner ss_cold --at iload=3e-3`, core extracted,
2026-12-25). On the schematic: 20.79 us after 20 us off, 19.61 us after 2 ms, and 21.44 us after
20 us off with the bias from a PMOS mirror on VIN (dev copies of its deck, the same day).
Cause: M5's diode cannot follow VDDEA below about 0.2 V, so the power-down leaves VSET at
0.19-0.26 V with no path to ground. In the next ramp CZ pulls VB up with VIN until M8, whose gate
VSET is, clamps it; with VSET high the clamp sits higher (VB 0.696 V at the ramp's end against
0.571 V from cold), the ceiling shunt's NSH rises to 0.70 V against 0.20 V, and the sinks take
2.4 us longer to bring VB down. CZ also holds VB and RZ 0.15 V below ground through the off time,
but emptying RZ through 10 MOhm left the restart at 21.27 us, while 30 MOhm from VSET to ground
gave 18.75 us (ideal resistors in dev copies of the deck).
Fix: two bleed sinks from NB in pr_ea, two 0.42/8 units in series on VSET (MK1, MK2) and the same
on VC (MK3, MK4), about 53 nA each. They empty VSET as soon as the bias returns in the ramp
(VSET 0.003 V and VB 0.553 V at the ramp's end); VC's keeps the loads balanced, so the output at
rest moves by 1.5 mV at tt, against 6.3 mV for VSET's alone. With them drawn: restart 18.29 us and
first power-up 18.51 us at ss_cold and 3 mA (the same runs and `signoff sim signoff/ldo.toml
startup`, core extracted, 2026-12-25), and 9.2-16.4 us at the other corners and at 10 uA (the
same restart bench at each corner, 10 uA and 3 mA); on the schematic 18.24 us after 20 us off,
18.23 us after 2 ms and 18.63 us after 20 us off with the mirror bias. A resistor of 10 MOhm from VDDEA to VSET
also worked (17.79 us) but moved the output by 4.3 mV and needs about 10 mm of poly; four units
in series (26 nA) left the restart at 19.13 us.

## 65. Short bus tracks off the 5 nm grid after pr_ea widened
Symptom: the core's DRC failed rule x.1b (off-grid vertices) at two short met2 tracks of pr_core's
bus, 2.5 nm off the 5 nm grid, once pr_ea's row of bleed sinks widened the upper tier (`signoff run
signoff/core.toml`, 2026-12-25).
Cause: a track shorter than its stub was centred by halving its length, which lands on a half grid
step when the length is an odd number of grid steps.
Fix: the track's start is rounded down to the grid and its end set a stub past it; the core's
sign-off passes (SIGNOFF PASS, the same day).

## 66. The quiescent-current bench read the ceiling shunt's power-up tail
Symptom: with the amplifier's bleed sinks, the quiescent current at tt and 10 uA read 32.3 uA
against 28.5 uA before, 3.9 uA of it in the ceiling shunt (`signoff run signoff/ldo.toml`,
2026-12-25).
Cause: the iq bench averaged the input current 40-50 us after the power-up's start. The power-up
charges the ceiling shunt's NSH (0.52 V at 20 us at tt, 0.65 V with the bleeds, whose start-up
differs), and only NSH's 25 nA reference sink empties it through 2.5 pF: at 45 us the shunt still
drew 0.41 uA before the bleeds and 3.6 uA with them, at 80 us 0.003 and 0.025 uA, at 150 us none
in either (dev copies of the iq deck run to 300 us at tt, core extracted, 2026-12-25). The
amplifier's rest state is the same in both, VB 1.069 V.
Fix: the bench reads the current 100-110 us after the ramp's start, at rest: 28.22 uA at tt,
0.001 uA of it in the ceiling shunt (`signoff sim signoff/ldo.toml iq --corner tt`, the same
day). The bleeds themselves add about 0.1 uA.
