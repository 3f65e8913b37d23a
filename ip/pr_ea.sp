*------------------------------------------------------------------------------
* pr_ea.sp  Gain-boost error amplifier, self-supplied
*------------------------------------------------------------------------------
.subckt pr_ea VDDEA VSS VFB VREF VSET VC NB

* fingers, junctions and dummies as layout/pr_core.py draws them

* input pair
* low-Vt so the tail keeps 150 mV with VREF at 0.75 V; weak inversion for gm
* drawn 4 fingers of 1.25 each, D | XM1 XM1 XM2 XM2 XM2 XM2 XM1 XM1 | D: the
* sources (TAIL) outside, the dummies apart on VSS in their own diffusions
XM1 VSET VFB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=4
+ ad=1.05 as=1.575 pd=6.68 ps=10.02
XM2 VC VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=4
+ ad=1.05 as=1.05 pd=6.68 ps=6.68
XMD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 nf=1
+ ad=0.525 as=0.525 pd=3.34 ps=3.34
XMD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 nf=1
+ ad=0.525 as=0.525 pd=3.34 ps=3.34

* tail, 3 uA
* one row, D XMT1 XMT2 XMT3 D, each unit in its own diffusion
XMT1 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMT2 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMT3 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMD5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMD6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84

* diode loads
* low-Vt, 22.5 um2 each: VSET and VC sit about 0.55 V below VDDEA
* one row with XM3, XM4 in fingers of 2.25 each, so beta is a count:
* D 3 5 4 6 6 4 5 | 6 3 5 5 3 6 4 D, two diffusions that end on VDDEA at
* the dummies; XM3 and XM4 share one centroid at the break, as do XM5
* and XM6, and the row is its own mirror with VSET and VC exchanged
XM5 VSET VSET VDDEA VDDEA sky130_fd_pr__pfet_01v8_lvt w=9 l=2.5 nf=4
+ ad=2.362 as=1.89 pd=13.35 ps=10.68
XM6 VC VC VDDEA VDDEA sky130_fd_pr__pfet_01v8_lvt w=9 l=2.5 nf=4
+ ad=2.362 as=1.89 pd=13.35 ps=10.68
XMD3 VDDEA VDDEA VDDEA VDDEA sky130_fd_pr__pfet_01v8_lvt w=2.25 l=2.5 nf=1
+ ad=0.945 as=0.4725 pd=5.34 ps=2.67
XMD4 VDDEA VDDEA VDDEA VDDEA sky130_fd_pr__pfet_01v8_lvt w=2.25 l=2.5 nf=1
+ ad=0.4725 as=0.945 pd=2.67 ps=5.34

* cross-coupled pair, beta = 0.75: 3 fingers against the loads' 4
* 16.9 um2 each keeps the latch onset far beyond the mismatch spread
XM3 VSET VC VDDEA VDDEA sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2.5 nf=3
+ ad=1.417 as=1.417 pd=8.01 ps=8.01
XM4 VC VSET VDDEA VDDEA sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2.5 nf=3
+ ad=1.417 as=1.417 pd=8.01 ps=8.01

* bleed sinks, about 50 nA each from NB, on VSET and on VC
* a power-down leaves VSET charged: M5's diode cannot follow VDDEA below
* about 0.2 V, and nothing else discharges it while the supply is off. M8,
* whose gate VSET is, then clamps VB during the next ramp about 0.12 V higher,
* and at ss_cold and 3 mA a restart took 21.4 us against 19.0 us from cold.
* Each sink is two 0.42/8 units in series, a twentieth of a tail unit's
* current: it empties VSET as soon as NB returns in the next ramp. VC has
* the same so that the loads stay balanced; the two together move the
* output by about 1 mV, as against 6 mV for VSET's alone
* one row, D XMK1 XMK2 XMK4 XMK3 D, each unit in its own diffusion: VC's
* chain from VSS rightwards, VSET's its mirror, the drains at the row's ends
XMK1 VSET NB NK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1764 as=0.1764 pd=1.68 ps=1.68
XMK2 NK1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1764 as=0.1764 pd=1.68 ps=1.68
XMK3 VC NB NK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1764 as=0.1764 pd=1.68 ps=1.68
XMK4 NK2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1764 as=0.1764 pd=1.68 ps=1.68
XMD7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1764 as=0.1764 pd=1.68 ps=1.68
XMD8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1764 as=0.1764 pd=1.68 ps=1.68

.ends pr_ea
