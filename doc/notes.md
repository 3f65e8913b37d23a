# putty-rail: design notes

Each entry is a design failure met while building the regulator, with its cause and fix. Figures
name the run that made them; "dev" runs are single ngspice runs of the typical corner made while
sizing, outside the sign-off.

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

## 3. Loop unstable without compensation
Symptom: with only CC (VSNS to VC), the loop crossed unity at 14-45 MHz with negative margin at
every load (dev Tian runs at 10 uA, 100 uA, 1 mA and 3 mA).
Cause: VB is the only high-impedance node of the fast loop and carries about 45 dB of control gain
up to about 1.5 MHz; the follower's own loop was underdamped in the same band.
Fix: a 60 pF MIM Miller capacitor CM from VSNS to VB and a 10 pF MIM capacitor CX from XD to ground.
A dev scan of CM 1-60 pF and CX 0-10 pF found this the smallest pair with positive margin at every
load. The margin at 100 uA-1 mA is still short of 45 degrees (see the sign-off table), and the
60 pF costs area and step response; see the attempt records.

## 4. Output 17 mV low at 1 mA
Symptom: 1.483 V at 1 mA, typical corner, with M8 at W 16 um.
Cause: M8 ran at a lower current density than the amplifier loads, so the amplifier needed 85 mV of
differential output, and its finite gain left 8 mV at its input.
Fix: M8 W 8 um, which sets Vsg8 near Vsg5 plus the RF drop; the output is 1.493 V in the vout bench.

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
Fix: none yet. The row is listed as not measured at 10 uA; a break that no such current path
crosses, or a Nyquist count, is still to be chosen.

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

## 9. Pass leakage at ff_hot and light load
Symptom: at ff_hot, 1.95 V and 10 uA the output climbs to 1.6-1.8 V (dev operating points over
several M10 and pass sizes); the load regulation row reads 150 mV there.
Cause: VG cannot rise above VB + Vsg10, and VB cannot rise above VSNS, so the pass keeps about
0.3 V of Vsg. A 3.2 mm pfet_01v8 at L 0.15 leaks 170 uA there (dev run, ff, 85 C). L 0.2 cuts
the leak to 5 uA but also cuts the ss_cold current fourfold.
Fix: none yet. The follower needs a pull-up path that takes VG to VIN - 0.1 V once M10 runs out of
range, or an output sink for this corner; see the attempt records.
