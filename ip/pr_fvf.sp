*------------------------------------------------------------------------------
* pr_fvf.sp  Flipped-voltage-follower control stage
*------------------------------------------------------------------------------
.subckt pr_fvf VIN VSNS VDDEA VSS VSET VC VB NB PB ND GT

* set device, common gate from VSNS
* low-Vt like the EA loads, n-well at its own source; 12 um sets Vsg8 to
* Vsg5 plus the RF drop, so VSET and VC balance at 1 mA with the drawn
* amplifier
XM8 VB VSET VSNS VSNS sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2
+ ad=2.520 as=5.040 pd=12.84 ps=25.68

* fixed sink, 3 uA from NB
* keeps the FVF conducting before VDDEA is up
XMB4B1 VB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.42 as=0.42 pd=2.42 ps=2.42
XMB4B2 VB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.42 as=0.42 pd=2.42 ps=2.42
XMB4B3 VB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.42 pd=4.84 ps=2.42

* EA path: VC into M7, mirrored twice into VB
* M7 copies a quarter of M6, in an n-well at VDDEA like the loads. Its current
* is drawn from VSNS and mirrored into M8, so it reads as a negative
* conductance at the output: at full width it outweighed the pass's own
* conductance at 10 uA and turned the loop regenerative at DC
XM7 VBN VC VDDEA VDDEA sky130_fd_pr__pfet_01v8_lvt w=2.25 l=2.5 nf=1
+ ad=0.945 as=0.945 pd=5.34 ps=5.34
XMB5 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.42 pd=4.84 ps=2.42
XMB4A1 VB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.42 as=0.42 pd=2.42 ps=2.42
XMB4A2 VB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.42 as=0.42 pd=2.42 ps=2.42

* transient sink at VB, 1 uA at rest
* GT sits at the diode's voltage through a high-value resistor outside the
* core and is coupled to VSET; a load step swings VSET up by about 0.4 V,
* and the sink then pulls tens of uA from VB until the filter recovers
XMTP ND PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.68 as=1.68 pd=8.84 ps=8.84
XMTD ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=1.68 as=0.84 pd=8.84 ps=4.42
XMTS VB GT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+ ad=1.68 as=0.84 pd=8.84 ps=4.42

.ends pr_fvf
