*------------------------------------------------------------------------------
* pr_pass.sp  Pass array, pfet_01v8, with two sense slices
*------------------------------------------------------------------------------
.subckt pr_pass VIN VG VOUT SLICE PULL VSS

* 168 cells of 2 x 10 um, 3.36 mm in all
* ss_cold at 1.65 V in: 3 mA at Vsd 150 mV with the gate no lower than 0.7 V
* 166 cells drive the output; two are sense slices on the same gate
XMP VOUT VG VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 m=166
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

* follower bias slice, 1 cell: 1/166 of the load, 2-3 times more in
* triode, into the follower's mirror
XMS1 SLICE VG VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 m=1
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

* pull-up slice, 1 cell: load-following current into the gate node
XMS2 PULL VG VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 m=1
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

* estimated wire loads
* the gate line runs the length of the array, 3.36 mm of met2
cw_vg   VG   VIN 300f
cw_vout VOUT VSS 200f

.ends pr_pass
