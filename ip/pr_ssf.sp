*------------------------------------------------------------------------------
* pr_ssf.sp  Super source follower driving the pass gate
*------------------------------------------------------------------------------
.subckt pr_ssf VIN VSS VB VG PB NB XD XG SLICE

* pull-up into VG, 5 uA
* the pass array's pull-up slice adds 1/166 of the load, or more, on VG
XMB31 VG PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.68 as=1.68 pd=8.84 ps=8.84
XMB32 VG PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.68 as=1.68 pd=8.84 ps=8.84
XMB33 VG PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.68 as=1.68 pd=8.84 ps=8.84
XMB34 VG PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.68 as=1.68 pd=8.84 ps=8.84
XMB35 VG PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.68 as=1.68 pd=8.84 ps=8.84

* follower
* low-Vt with its n-well at VG: no body effect. 96/0.5 keeps VG low
* enough at ss_cold and 3 mA with the load-following current; it lowers
* the VG ceiling at ff_hot and light load, where the pass then leaks
XM10 XD VB VG VG sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=8
+ ad=20.16 as=25.2 pd=99.36 ps=124.2

* follower sink, 2 uA
XMBX1 XD NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMBX2 XD NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84

* load-following follower sink, 1:8 from the bias slice
* in units of 1/1: XMSD is eight (nf=8), XMBXF one, each unit in its own
* diffusion, D MSD MSD MSD MSD MBXF MSD MSD MSD MSD D
* 0.1, 3.2 and 7 uA at 10 uA, 1 mA and 3 mA (tt): the follower's crossing
* tracks the output pole. At 1:4, M10's 12 uA at ss_cold, 1.65 V and 3 mA
* (the slice carries more there, the pass being in triode) left VB at
* 0.08 V with the VB sinks and M10 below saturation, 31 dB of loop gain
* and 7.2 mV of load regulation; 1:8 gives 0.10 V, 36 dB and 5.6 mV
XMSD SLICE SLICE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8
+ ad=3.36 as=3.36 pd=22.72 ps=22.72
XMBXF XD SLICE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
+ ad=0.42 as=0.42 pd=2.84 ps=2.84

* shunt
* low-Vt, so that XD stays below VG at ss_cold: it sinks 3, 14 and 39 uA at
* 10 uA, 1 mA and 3 mA at tt, 55 uA at ss_cold and 3 mA (dev operating points)
XM11 VG XG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4
+ ad=4.2 as=6.3 pd=21.68 ps=32.52

* dummies at the row ends, each wholly on its rail, VIN or VSS
XMD1 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.68 as=1.68 pd=8.84 ps=8.84
XMD2 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.68 as=1.68 pd=8.84 ps=8.84
XMD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMD5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
+ ad=0.42 as=0.42 pd=2.84 ps=2.84
XMD6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
+ ad=0.42 as=0.42 pd=2.84 ps=2.84

.ends pr_ssf
