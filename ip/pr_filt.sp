*------------------------------------------------------------------------------
* pr_filt.sp  RC filter feeding the error amplifier
*------------------------------------------------------------------------------
.subckt pr_filt VSNS VDDEA VSS

* RF, about 10 kOhm
* 4 uA of EA current drops 40 mV
XRF VSNS VDDEA VSS sky130_fd_pr__res_high_po w=0.35 l=10.5

* CF, 50 pF of MIM in 40 units of 25 x 25 um
XCF VDDEA VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=40

.ends pr_filt
