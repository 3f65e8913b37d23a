*------------------------------------------------------------------------------
* pr_bias.sp  Bias mirrors from the 1 uA bench current
*------------------------------------------------------------------------------
.subckt pr_bias VIN VSS IBIAS NB PB

* input diode
* long channel keeps the NMOS mirrors in strong inversion at 1 uA;
* PMOS units are low-Vt: a standard pfet needs over 1 V at 1 uA
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* PB leg, 1 uA
XMN1 PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 PB PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* NB leg, 1 uA
* NB is regenerated from PB so the blocks never load the input pin
XMP2 NB PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw_nb NB VSS 30f
cw_pb PB VSS 20f

.ends pr_bias
