*------------------------------------------------------------------------------
* pr_ea.sp  Gain-boost error amplifier, self-supplied
*------------------------------------------------------------------------------
.subckt pr_ea VDDEA VSS VFB VREF VSET VC NB

* input pair
* low-Vt so the tail keeps 150 mV with VREF at 0.75 V; weak inversion for gm
XM1 VSET VFB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 VC VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail, 3 uA
XMT1 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode loads
* low-Vt, 22.5 um2 each: VSET and VC sit about 0.55 V below VDDEA
XM5 VSET VSET VDDEA VDDEA sky130_fd_pr__pfet_01v8_lvt w=9 l=2.5 nf=1
+ ad=2.61 as=2.61 pd=18.58 ps=18.58
XM6 VC VC VDDEA VDDEA sky130_fd_pr__pfet_01v8_lvt w=9 l=2.5 nf=1
+ ad=2.61 as=2.61 pd=18.58 ps=18.58

* cross-coupled pair, beta = 0.75
* 16.9 um2 each keeps the latch onset far beyond the mismatch spread
XM3 VSET VC VDDEA VDDEA sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2.5 nf=1
+ ad=1.957 as=1.957 pd=14.08 ps=14.08
XM4 VC VSET VDDEA VDDEA sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2.5 nf=1
+ ad=1.957 as=1.957 pd=14.08 ps=14.08

* estimated wire loads
cw_vset VSET VSS 20f
cw_vc   VC   VSS 20f
cw_tail TAIL VSS 10f

.ends pr_ea
