*------------------------------------------------------------------------------
* pr_fvf.sp  Flipped-voltage-follower control stage
*------------------------------------------------------------------------------
.subckt pr_fvf VSNS VDDEA VSS VSET VC VB NB

* set device, common gate from VSNS
* low-Vt like the EA loads, n-well at its own source; 8 um sets Vsg8 to
* Vsg5 plus the RF drop, so VSET and VC balance at 1 mA
XM8 VB VSET VSNS VSNS sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* fixed sink, 2 uA from NB
* keeps the FVF conducting before VDDEA is up
XMB4B1 VB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4B2 VB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* EA path: VC into M7, mirrored twice into VB
* M7 copies M6 and sits in the same n-well at VDDEA
XM7 VBN VC VDDEA VDDEA sky130_fd_pr__pfet_01v8_lvt w=9 l=2.5 nf=1
+ ad=2.61 as=2.61 pd=18.58 ps=18.58
XMB5 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4A1 VB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4A2 VB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw_vb  VB  VSS 30f
cw_vbn VBN VSS 10f

.ends pr_fvf
