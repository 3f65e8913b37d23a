*------------------------------------------------------------------------------
* pr_ldo.sp  putty-rail regulator, top level
*------------------------------------------------------------------------------
.subckt pr_ldo VIN VOUT VSNS VSS VREF IBIAS

xcore VIN VSNS VDDEA VSS VREF VFB IBIAS VG VC VB XDG XDG pr_core
xpass VIN VG VOUT pr_pass
xfilt VSNS VDDEA VSS pr_filt
xfb   VSNS VFB VSS pr_fb

* compensation, VSNS to VC, 2 pF
XCC VSNS VC sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=1

* Miller capacitor, VSNS to VB, 60 pF
* splits the VB and output poles; below 40 pF the 100 uA load loses margin
XCM VSNS VB sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=48

* follower compensation, XD to ground, 10 pF
* makes XD the dominant pole of the follower's local loop
XCX XDG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=8

* output capacitor, 100 pF in 80 units of 25 x 25 um
XCOUT VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=80

.ends pr_ldo
