* headroom_cells.sp  The cells of the headroom script's test deck

* bias: an inner net named VB, which no role of the core may reach
.subckt bias VIN VSS NB
XMD VB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XMN NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
.ends bias

* follower: M10 from the core's VG, gate on VB
.subckt ssf VIN VB VG XD
XM10 XD VB VG VG sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=8
.ends ssf

.subckt core VIN VSNS VSS VSET VB VG XD
xbias VIN VSS NB bias
XM8 VB VSET VSNS VSNS sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2
+ ad=2.52 as=5.04 pd=12.84 ps=25.68
* three sinks at VB: MA from NB, MB and MC from EN; MB is drawn with its
* drain and source swapped, as an extracted finger may be
XMA VB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XMB VSS EN VB VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XMC VB EN VSS VSS sky130_fd_pr__nfet_01v8 w = 16 l = 1 nf=8 $ spaced
* a PMOS from VB to VSS, which no n role takes
XMP VB NB VSS VIN sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1
XRS VIN ES VSS sky130_fd_pr__res_high_po w=0.35 l=1.5
xssf VIN VB VG XD ssf
.ends core
