*------------------------------------------------------------------------------
* pr_reg.sp  Regulator with its two inner joins brought out
*------------------------------------------------------------------------------
* VGC (core) and VGP (pass array) are one net in pr_ldo, as are XD and XG;
* the stability benches break them here.
.subckt pr_reg VIN VOUT VSNS VSS VREF IBIAS VGC VGP XD XG

xcore VIN VSNS VDDEA VSS VREF VFB IBIAS VGC VC VB XD XG SLICE VSET ND GT pr_core
xpass VIN VGP VOUT SLICE VGC pr_pass
xfilt VSNS VDDEA VSS pr_filt
xfb   VSNS VFB VSS pr_fb

* compensation, VSNS to VC, 4 pF
* restores the light-load margin that CZ at 25 pF gives up
XCC VSNS VC sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=2

* divider lead, VSNS to VFB, 0.13 pF
* the divider's 250 kOhm and the input pair's gates put a 15-20 ns lag on VFB,
* which delays the amplifier in a load step; this cancels it
XCFF VSNS VFB sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=1

* VB shunt to VIN, 5 kOhm and 25 pF
* sets the loop's zero near 1.3 MHz and leaves VB resistive above it;
* referred to VIN, so VB and the pass gate follow the supply ripple.
* A full load step moves VB by about 0.46 V, and CZ's 11.5 pC must then
* pass through the transient sink; the step's recovery grows with CZ
XRZ VB RZ VSS sky130_fd_pr__res_high_po w=0.35 l=4.1
XCZ RZ VIN sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=20

* transient sink coupling, VSET to GT, 1 pF; bias resistor, 250 kOhm
* the coupling fades in 0.25 us: at 0.5 us the sink and the amplifier
* kept ss silicon at 1.95 V in a 20 us limit cycle
XCT VSET GT sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
XRT ND GT VSS sky130_fd_pr__res_high_po w=0.35 l=245

* follower compensation, XD to ground, 20 pF
* makes XD the dominant pole of the follower's local loop
XCX XD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16

* output capacitor, 100 pF in 80 units of 25 x 25 um
XCOUT VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=80

.ends pr_reg
