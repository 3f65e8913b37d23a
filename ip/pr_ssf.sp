*------------------------------------------------------------------------------
* pr_ssf.sp  Super source follower driving the pass gate
*------------------------------------------------------------------------------
.subckt pr_ssf VIN VSS VB VG PB NB XD XG

* pull-up into VG, 5 uA
XMB31 VG PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB32 VG PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB33 VG PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB34 VG PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB35 VG PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower
* low-Vt with its n-well at VG: no body effect. 20/0.5 is a compromise:
* wider lets VB rail at ff_hot (M8 in triode), narrower lets it rail at
* ss_cold and 3 mA (the pass gate cannot get low enough)
XM10 XD VB VG VG sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

* follower sink, 2 uA
XMBX1 XD NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBX2 XD NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* shunt
* sized to sink about 100 uA when the gate has to slew down
XM11 VG XG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* estimated wire loads
cw_xd XD VSS 10f
cw_vg VG VSS 20f

.ends pr_ssf
