*------------------------------------------------------------------------------
* pr_ceiling.sp  Output shunt at VB's ceiling
*------------------------------------------------------------------------------
* Where the pass leaks more than the load takes (fast silicon, hot, light
* load), VB rises towards VSNS and M8 runs out of drain-source voltage. The
* shunt sinks from VOUT just enough to hold M8's Vsd at about 0.3 V, where the
* loop still has its gain; it is off wherever the loop regulates on its own.
.subckt pr_ceiling VSNS VB NB NSH VOUT VSS

* junctions and dummies as for the other blocks: single-finger units, each in
* its own diffusion; one PMOS row in M8's n-well (VSNS), D MR1-MR8 D, MDT in
* a well of its own, the chain of MB4B's 2/4 units folded into four rows of
* 16-17 (MCS40-MCS1, MF24-MF1, MRB2, MRB1), each closed by its own dummies
* (XMD3, XMD4, XMD7-XMD12), and the shunt's own row

* reference VR = VSNS - Vsg(MR): eight of M8's 6/1 fingers in series as one
* diode, at about 0.55 uA from two MB4B units in series. Moderate inversion
* here against weak inversion in MDT below sets the threshold at about 0.32 V
* of M8's Vsd; both are M8's fingers, so it follows neither Vt nor the process
* and holds from 27 to 85 C (0.32-0.34 V while the shunt carries 40-260 uA)
XMR1 MRN1 VR VSNS VSNS sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1
+ ad=2.52 as=2.52 pd=12.84 ps=12.84
XMR2 MRN2 VR MRN1 VSNS sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1
+ ad=2.52 as=2.52 pd=12.84 ps=12.84
XMR3 MRN3 VR MRN2 VSNS sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1
+ ad=2.52 as=2.52 pd=12.84 ps=12.84
XMR4 MRN4 VR MRN3 VSNS sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1
+ ad=2.52 as=2.52 pd=12.84 ps=12.84
XMR5 MRN5 VR MRN4 VSNS sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1
+ ad=2.52 as=2.52 pd=12.84 ps=12.84
XMR6 MRN6 VR MRN5 VSNS sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1
+ ad=2.52 as=2.52 pd=12.84 ps=12.84
XMR7 MRN7 VR MRN6 VSNS sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1
+ ad=2.52 as=2.52 pd=12.84 ps=12.84
XMR8 VR VR MRN7 VSNS sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1
+ ad=2.52 as=2.52 pd=12.84 ps=12.84
XMRB1 VR NB MRBN VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMRB2 MRBN NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84

* detector: one of M8's fingers, source on VB, gate on VR
* conducts once VB is within the threshold of VSNS; it draws its current
* from VB, which M8 must then supply, so its reference below is small. Its
* n-well is its own, on VB: in M8's well its source junction conducts while
* VB rides above VSNS on CZ at power-up (0.5 us later at ss_cold, 3 mA)
XMDT NSH VR VB VB sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1
+ ad=2.52 as=2.52 pd=12.84 ps=12.84

* reference sink at NSH, about 25 nA: forty MB4B units in series
* holds NSH at ground while M8 keeps its Vsd: at tt, 27 C, 1.8 V and 10 uA
* MDT carries 6 nA against it
XMCS1 NSH NB MCSN1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS2 MCSN1 NB MCSN2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS3 MCSN2 NB MCSN3 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS4 MCSN3 NB MCSN4 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS5 MCSN4 NB MCSN5 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS6 MCSN5 NB MCSN6 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS7 MCSN6 NB MCSN7 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS8 MCSN7 NB MCSN8 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS9 MCSN8 NB MCSN9 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS10 MCSN9 NB MCSN10 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS11 MCSN10 NB MCSN11 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS12 MCSN11 NB MCSN12 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS13 MCSN12 NB MCSN13 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS14 MCSN13 NB MCSN14 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS15 MCSN14 NB MCSN15 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS16 MCSN15 NB MCSN16 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS17 MCSN16 NB MCSN17 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS18 MCSN17 NB MCSN18 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS19 MCSN18 NB MCSN19 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS20 MCSN19 NB MCSN20 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS21 MCSN20 NB MCSN21 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS22 MCSN21 NB MCSN22 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS23 MCSN22 NB MCSN23 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS24 MCSN23 NB MCSN24 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS25 MCSN24 NB MCSN25 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS26 MCSN25 NB MCSN26 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS27 MCSN26 NB MCSN27 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS28 MCSN27 NB MCSN28 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS29 MCSN28 NB MCSN29 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS30 MCSN29 NB MCSN30 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS31 MCSN30 NB MCSN31 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS32 MCSN31 NB MCSN32 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS33 MCSN32 NB MCSN33 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS34 MCSN33 NB MCSN34 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS35 MCSN34 NB MCSN35 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS36 MCSN35 NB MCSN36 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS37 MCSN36 NB MCSN37 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS38 MCSN37 NB MCSN38 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS39 MCSN38 NB MCSN39 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMCS40 MCSN39 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84

* droop: a diode of 24 MB4B units in series on NSH, about 1/8000 of the shunt
* carries a share of the shunt's current back to MDT, so the threshold falls by
* about nUt for each e-fold of shunt current above 0.2 mA. The shunt settles
* at 2.3 mA at ff_hot, 1.95 V and 10 uA, where it would take 5.5 mA without
* it, and the load step's input current stays under 6 mA
XMF1 NSH NSH MFN1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF2 MFN1 NSH MFN2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF3 MFN2 NSH MFN3 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF4 MFN3 NSH MFN4 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF5 MFN4 NSH MFN5 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF6 MFN5 NSH MFN6 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF7 MFN6 NSH MFN7 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF8 MFN7 NSH MFN8 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF9 MFN8 NSH MFN9 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF10 MFN9 NSH MFN10 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF11 MFN10 NSH MFN11 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF12 MFN11 NSH MFN12 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF13 MFN12 NSH MFN13 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF14 MFN13 NSH MFN14 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF15 MFN14 NSH MFN15 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF16 MFN15 NSH MFN16 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF17 MFN16 NSH MFN17 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF18 MFN17 NSH MFN18 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF19 MFN18 NSH MFN19 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF20 MFN19 NSH MFN20 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF21 MFN20 NSH MFN21 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF22 MFN21 NSH MFN22 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF23 MFN22 NSH MFN23 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMF24 MFN23 NSH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84

* shunt, 160/1 in 32 fingers of 5
* sinks 2.3 mA at ff_hot, 1.95 V and 10 uA with NSH at 0.90 V;
* NSH's 2.5 pF outside the core makes NSH the slow, dominant node of this loop
XMSH VOUT NSH VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=32
+ ad=33.6 as=35.7 pd=173.44 ps=184.28

* dummies at the row ends, each wholly on its rail, VSNS or VSS
XMD1 VSNS VSNS VSNS VSNS sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1
+ ad=2.52 as=2.52 pd=12.84 ps=12.84
XMD2 VSNS VSNS VSNS VSNS sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1
+ ad=2.52 as=2.52 pd=12.84 ps=12.84
XMD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMD5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
+ ad=2.1 as=2.1 pd=10.84 ps=10.84
XMD6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1
+ ad=2.1 as=2.1 pd=10.84 ps=10.84
XMD7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMD8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMD9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMD10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMD11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMD12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84

.ends pr_ceiling
