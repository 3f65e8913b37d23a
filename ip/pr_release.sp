*------------------------------------------------------------------------------
* pr_release.sp  Release shunt: sinks the output on a fast rise of M8's current
*------------------------------------------------------------------------------
.subckt pr_release VIN VSNS VSS NB VSET RLA RLF RLZ RLG VOUT

* fingers, junctions and dummies as the core's rows are drawn: each mirror
* is one row of one unit size, each unit in its own diffusion but MSH's, with
* dummies wholly on the rail at its ends; the shunt's two rows are closed by
* XMD9-XMD12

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
* by half again faster than the hold follows, the excess lifts RLK into MKD.
* The ratio, not a fixed current, keeps it off: M8's rest current moves
* with load, corner and supply. Moderate inversion: the hold's droop in a
* dip (MR1 cut off for about 1 us) does not fire it on the way back.
* MKB, a 1 uA unit from NB in the same row, takes what MPM leaks at rest
XMNA RLA RLA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2
+ ad=1.68 as=1.68 pd=9.68 ps=9.68
XMNS RLK RLF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 nf=3
+ ad=2.52 as=2.52 pd=14.52 ps=14.52
XMKB RLM NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84

* the excess's diode, MKD:MNG = 1:4 in units of 0.5/1
* the excess is a few uA within 40 ns of the release edge; three mirrors
* (1:4, 1:4, 1:32) make the 1.6-1.9 mA the shunt must take of it, and
* leave RLK with about 50 fF, so the shunt acts 30-35 ns after the edge
* starts. One 1:192 mirror put 192 gates on RLK, fired 50 ns after the
* edge and rang (design notes)
XMKD RLK RLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
XMNG RLP RLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=4
+ ad=0.84 as=0.84 pd=7.36 ps=7.36
XMD5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
XMD6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84

* turn-round mirror, MPD:MPM = 1:4 in units of 2/0.5, low-Vt, from VIN
* up to 60 uA into MK with RLM up to 0.9 V at 1.65 V in
XMPD RLP RLP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMPM RLM RLP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4
+ ad=3.36 as=3.36 pd=19.36 ps=19.36
XMD7 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMD8 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84

* shunt mirror, MK:MSH = 6:192 in units of 0.5/0.6
* L 0.6 keeps the diode's mismatch from scattering the ratio. Drawn in two
* rows, each D MK [48 MSH] MK [48 MSH] MK D, MSH's fingers sharing their
* diffusion and facing the VOC bar between the rows. Off at rest: RLM is
* held near VSS by MKB
XMK RLM RLM VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.6 nf=6
+ ad=1.26 as=1.26 pd=11.04 ps=11.04
XMSH VOUT RLM VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=0.6 nf=192
+ ad=20.16 as=21 pd=176.64 ps=184
XMD9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
XMD10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
XMD11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
XMD12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.6 nf=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84

* start-up hold-off
* RLZ is VIN through RY CY (pr_reg, 5 us): a 10 us supply ramp leaves it
* 0.7-0.8 V behind, and MPZ lifts the hold above MNA's level, so MNS sinks
* more than the replica gives and the onset of regulation, which drives M8
* as a release does, cannot fire the shunt; the hold then falls back to
* MNA's level from above. A ramp slower than about 15 us leaves RLZ with
* the supply, and the onset fires the shunt until MLH ends it. At rest, and
* when the supply falls, Vsg is zero or negative
XMPZ RLF RLZ VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.68 as=1.68 pd=8.84 ps=8.84

* hold lift, MLH off the turn-round mirror's gate
* While the shunt fires, MLH lifts the hold (about a nineteenth of MPD's
* current into CR), so a firing that lasts raises its own threshold and
* the loop's answer to the shunt's current cannot refire the detector each
* cycle, which held a 9 MHz cycle on cold slow silicon at 10 uA. A release
* keeps its 1-3 us clamp; at 0.42/1 it was cut short (design notes)
XMLH RLF RLP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1
+ ad=0.1764 as=0.1764 pd=1.68 ps=1.68

.ends pr_release
