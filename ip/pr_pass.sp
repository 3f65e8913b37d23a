*------------------------------------------------------------------------------
* pr_pass.sp  Pass array, pfet_01v8
*------------------------------------------------------------------------------
.subckt pr_pass VIN VG VOUT

* 160 cells of 2 x 10 um, 3.2 mm in all
* ss_cold at 1.65 V in: 3 mA at Vsd 150 mV with the gate no lower than 0.7 V
XMP VOUT VG VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 m=160
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

* estimated wire loads
* the gate line runs the length of the array
cw_vg   VG   VIN 150f
cw_vout VOUT 0   200f

.ends pr_pass
