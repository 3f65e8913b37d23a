*------------------------------------------------------------------------------
* pr_reg.sp  Regulator with its two inner joins brought out
*------------------------------------------------------------------------------
* VGC (core) and VGP (pass array) are one net in pr_ldo, as are XD and XG;
* the stability benches break them here. The pull-up slice is a diode on the
* pass side of that break, so no device spans it. VOC, the release shunt's
* drain, is VOUT in pr_ldo; the iq bench meters its current between them.
.subckt pr_reg VIN VOUT VSNS VSS VREF IBIAS VGC VGP XD XG VOC

xcore VIN VSNS VDDEA VSS VREF VFB IBIAS VGC VC VB XD XG SLICE VSET GE GB ES RLA RLF RLZ
+ RLG VOC pr_core
xpass VIN VGP VOUT SLICE VGP VSS pr_pass
xfilt VSNS VDDEA VSS pr_filt
xfb   VSNS VFB VSS pr_fb

* compensation, VC to VSNS, 4 pF
* restores the light-load margin that CZ gives up; the bottom plate (c1)
* is on VSNS, so its parasitic loads the output and not VC
XCC VC VSNS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=2
cw_cc VSNS VSS 70f

* divider lead, VSNS to VFB, 0.13 pF
* the divider's 537 kOhm and the input pair's gates put a 15-20 ns lag on
* VFB, which delays the amplifier in a load step; this cancels it
XCFF VSNS VFB sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=1

* VB shunt to VIN, 5 kOhm and 35 pF
* sets the loop's zero near 0.9 MHz and leaves VB resistive above it;
* referred to VIN, so VB and the pass gate follow the supply ripple.
* 35 pF holds 45 deg at 100 uA with the CTEU's gain at VB (the loop model
* gives 44.6 deg at tt with 25 pF). A full load step moves VB by about
* 0.46 V, and CZ's 16 pC must then pass through the CTEU's sink
XRZ VB RZ VSS sky130_fd_pr__res_high_po w=0.35 l=4.1
XCZ RZ VIN sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=28
* VB's route from the core to RZ and CZ's array, about 400 um of met2
cw_vb VB VSS 40f

* CTEU coupling, VSNS to GE, 1 pF, and GE's bias resistor, 500 kOhm
* GE's RC of 0.5 us outlasts RZ CZ, so the sink holds while CZ discharges
XCE GE VSNS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
XRE GB GE VSS sky130_fd_pr__res_high_po w=0.35 l=500

* CTEU degeneration, VDDEA to ME's source, about 2.5 kOhm
* bounds ME's surge when a deep dip drives GE far down
XRS VDDEA ES VSS sky130_fd_pr__res_high_po w=0.35 l=1.5

* follower compensation, XD to ground, 20 pF
* makes XD the dominant pole of the follower's local loop
XCX XD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16
* XD's route to CX's array, about 200 um of met2
cw_xd XD VSS 20f

* release hold, RR 1 MOhm and CR 5 pF, about 5 us
* outlasts the release's few hundred ns, so MNS holds the rest level while
* M8's current rises, and the dip's 1 us of droop on RLA moves it little.
* CR's bottom plate (c1) is on VSS
XRR RLA RLF VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCR RLF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4

* release reference gate, RG 500 kOhm from VSET
XRG VSET RLG VSS sky130_fd_pr__res_high_po w=0.35 l=500

* release start-up lag, RY 1 MOhm and CY 5 pF from VIN, about 5 us
* RLZ trails a supply ramp, which turns MPZ on
XRY VIN RLZ VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCY RLZ VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4
* routes from the core to RR, CR, RG, RY and CY, about 300 um of met2
* each, and the shunt's drain to the output, about 300 um of wide met2
cw_rla  RLA  VSS 30f
cw_rlf  RLF  VSS 30f
cw_vset VSET VSS 30f
cw_rlg  RLG  VSS 30f
cw_rlz  RLZ  VSS 30f
cw_voc  VOC  VSS 60f

* output capacitor, 100 pF in 80 units of 25 x 25 um
XCOUT VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=80
* the sense route from the load back to the core, about 500 um of met2
cw_vsns VSNS VSS 50f

.ends pr_reg
