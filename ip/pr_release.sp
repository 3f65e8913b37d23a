*------------------------------------------------------------------------------
* pr_release.sp  Release shunt: sinks the output on a fast rise of M8's current
*------------------------------------------------------------------------------
.subckt pr_release VIN VSNS VSS VSET RLA RLF RLZ RLG VOUT

* fingers, junctions and dummies as the core's rows are drawn: each mirror
* is one row of one unit size, with dummies wholly on the rail at its ends

* replicas of M8, one of its two 6/1 fingers each
* drawn beside M8 in its row, n-well at VSNS: same VSET and VSNS, so each
* carries half of M8's current and follows it through a step. MR1 feeds
* the level that RR CR (pr_reg) hold, MR2 is compared with that level.
* MR1's gate is VSET through RG (pr_reg): its speed is not needed, and with
* its gate charge isolated the loop keeps its margin at 1-3 mA; RG and that
* charge add a little lead on VSET (loop model)
XMR1 RLA RLG VSNS VSNS sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1
+ ad=2.52 as=2.52 pd=12.84 ps=12.84
XMR2 RLK VSET VSNS VSNS sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1
+ ad=2.52 as=2.52 pd=12.84 ps=12.84
XMD1 VSNS VSNS VSNS VSNS sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1
+ ad=2.52 as=2.52 pd=12.84 ps=12.84
XMD2 VSNS VSNS VSNS VSNS sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1
+ ad=2.52 as=2.52 pd=12.84 ps=12.84

* level diode and held sink, 2:3 in units of 2/4
* MNS's gate is MNA's level through RR CR (5 us): at rest it can sink 1.5
* times what MR2 gives, so RLK sits at 0.08-0.11 V; when M8's current rises
* by half again faster than the hold follows, the excess lifts RLK into MK.
* The ratio, not a fixed current, keeps it off: M8's rest current moves
* with load, corner and supply. Moderate inversion: the hold's droop in a
* dip (MR1 cut off for about 1 us) does not fire it on the way back
XMNA RLA RLA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2
+ ad=1.68 as=1.68 pd=9.68 ps=9.68
XMNS RLK RLF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 nf=3
+ ad=2.52 as=2.52 pd=14.52 ps=14.52
XMD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84

* shunt mirror, MK:MSH = 1:192 in units of 0.5/0.6
* the excess of MR2 is a few uA within 40 ns of the release edge, and the
* shunt peaks at 1.4-1.6 mA; a wider unit or a smaller ratio fires later,
* a larger ratio rings (design notes). L 0.6 keeps MK's mismatch from
* scattering the ratio. MSH is one diffusion of 192 fingers, MK its own.
* Off at rest: RLK at 0.11 V or less leaves MSH at 4.3 nA or less
XMK RLK RLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
XMSH VOUT RLK VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.6 nf=192
+ ad=20.16 as=20.37 pd=176.64 ps=178.48
XMD5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
XMD6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84

* start-up hold-off
* RLZ is VIN through RY CY (pr_reg, 5 us): a 10 us supply ramp leaves it
* 0.7-0.8 V behind, and MPZ lifts the hold above MNA's level, so MNS sinks more
* than the replica gives and the onset of regulation, which drives M8 as a
* release does, cannot fire the shunt; the hold then falls back to MNA's
* level from above. At rest, and when the supply falls, Vsg is zero or
* negative
XMPZ RLF RLZ VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.68 as=1.68 pd=8.84 ps=8.84

.ends pr_release
