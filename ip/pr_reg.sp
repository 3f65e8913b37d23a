*------------------------------------------------------------------------------
* pr_reg.sp  Regulator with its two inner joins brought out
*------------------------------------------------------------------------------
* VGC (core) and VGP (pass array) are one net in pr_ldo, as are XD and XG;
* the stability benches break them here. The pull-up slice is a diode on the
* pass side of that break, so no device spans it. VSH and VOC, the drains
* of the ceiling and release shunts, are VOUT in pr_ldo; they are brought
* out so that a bench can meter each shunt's current.
.subckt pr_reg VIN VOUT VSNS VSS VREF IBIAS VGC VGP XD XG VSH VOC

xcore VIN VSNS VDDEA VSS VREF VFB IBIAS VGC VC VB XD XG SLICE VSET GE GB ES NSH VSH
+ RLA RLF RLZ RLG VOC pr_core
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

* VB shunt to VIN, 4.2 kOhm and 35 pF
* sets the loop's zero near 1 MHz and leaves VB resistive above it;
* referred to VIN, so VB and the pass gate follow the supply ripple.
* 35 pF holds 45 deg at 100 uA with the CTEU's gain at VB (the loop model
* gives 44.6 deg at tt with 25 pF), and more would cost PSR at 100 kHz on
* ff_hot. RZ sets the gain above the zero: at 5 kOhm slow silicon at 1.95 V
* and 3 mA kept 38 deg. A full load step moves VB by about 0.46 V, and
* CZ's 16 pC must then pass through the CTEU's sink
XRZ VB RZ VSS sky130_fd_pr__res_high_po w=0.35 l=3.23
XCZ RZ VIN sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=28
* VB's route from the core to RZ and CZ's array, about 400 um of met2
cw_vb VB VSS 40f

* CTEU coupling, VSNS to GE, 1 pF, and GE's bias resistor, 500 kOhm
* GE's RC of 0.5 us outlasts RZ CZ, so the sink holds while CZ discharges
XCE GE VSNS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
XRE GB GE VSS sky130_fd_pr__res_high_po w=0.35 l=500

* CTEU degeneration, VDDEA to ME's source, about 1.7 kOhm
* bounds ME's surge when a deep dip drives GE far down; at 2.5 kOhm it
* added 4 mV to the dip against 1.7 kOhm, and 11 kOhm added 80 mV
XRS VDDEA ES VSS sky130_fd_pr__res_high_po w=0.35 l=0.75

* follower compensation, XD to ground, 40 pF
* makes XD the dominant pole of the follower's local loop; above 20 pF it
* also lowers the main loop's gain near its crossover on slow silicon at
* 1.95 V and 1-3 mA (about 1 deg a 10 pF there in the loop model)
XCX XD VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=32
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

* ceiling shunt's pole, NSH to ground, 2.5 pF
* NSH is the shunt's slow, dominant node: its loop crosses near 80 kHz, the
* regulator's near 9 MHz (model at ff_hot, 10 uA); 1-30 pF all hold it at
* 112-124 deg. 10 pF charged too late in the power-up at ff_hot and 10 uA
* (1.617 V peak against the 1.6 V row); 2.5 pF gives 1.518 V
XCSH NSH VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=2
* NSH's route to CSH's array and the shunt's drain route to the output,
* about 100 um and 200 um of met2
cw_nsh NSH VSS 10f
cw_vsh VSH VSS 20f

.ends pr_reg
