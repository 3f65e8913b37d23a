*------------------------------------------------------------------------------
* pr_bias.sp  Bias mirrors from the 1 uA bench current
*------------------------------------------------------------------------------
.subckt pr_bias VIN VSS IBIAS NB PB

* junctions and dummies as layout/pr_core.py draws them: single-finger
* units of the shapes that the other blocks mirror, each in its own
* diffusion, D XMN1 XMN0 XMN2 D in one row and D XMP1 XMP2 D in another;
* the dummies sit wholly on their rail

* input diode
* long channel keeps the NMOS mirrors in strong inversion at 1 uA;
* PMOS units are low-Vt: a standard pfet needs over 1 V at 1 uA
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84

* PB leg, 1 uA
XMN1 PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMP1 PB PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.68 as=1.68 pd=8.84 ps=8.84
XMD1 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.68 as=1.68 pd=8.84 ps=8.84

* NB leg, 1 uA
* NB is regenerated from PB so the blocks never load the input pin
XMP2 NB PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.68 as=1.68 pd=8.84 ps=8.84
XMD2 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.68 as=1.68 pd=8.84 ps=8.84
XMN2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84

.ends pr_bias
