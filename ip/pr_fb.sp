*------------------------------------------------------------------------------
* pr_fb.sp  Feedback divider, VSNS to VFB by two
*------------------------------------------------------------------------------
.subckt pr_fb VSNS VFB VSS

* 20 matched units of 0.35 x 53 um, about 54 kOhm each at tt
* two halves of 537 kOhm draw 1.4 uA
XRU1  VSNS N1   VSS sky130_fd_pr__res_high_po w=0.35 l=53
XRU2  N1   N2   VSS sky130_fd_pr__res_high_po w=0.35 l=53
XRU3  N2   N3   VSS sky130_fd_pr__res_high_po w=0.35 l=53
XRU4  N3   N4   VSS sky130_fd_pr__res_high_po w=0.35 l=53
XRU5  N4   N5   VSS sky130_fd_pr__res_high_po w=0.35 l=53
XRU6  N5   N6   VSS sky130_fd_pr__res_high_po w=0.35 l=53
XRU7  N6   N7   VSS sky130_fd_pr__res_high_po w=0.35 l=53
XRU8  N7   N8   VSS sky130_fd_pr__res_high_po w=0.35 l=53
XRU9  N8   N9   VSS sky130_fd_pr__res_high_po w=0.35 l=53
XRU10 N9   VFB  VSS sky130_fd_pr__res_high_po w=0.35 l=53
XRL1  VFB  M1   VSS sky130_fd_pr__res_high_po w=0.35 l=53
XRL2  M1   M2   VSS sky130_fd_pr__res_high_po w=0.35 l=53
XRL3  M2   M3   VSS sky130_fd_pr__res_high_po w=0.35 l=53
XRL4  M3   M4   VSS sky130_fd_pr__res_high_po w=0.35 l=53
XRL5  M4   M5   VSS sky130_fd_pr__res_high_po w=0.35 l=53
XRL6  M5   M6   VSS sky130_fd_pr__res_high_po w=0.35 l=53
XRL7  M6   M7   VSS sky130_fd_pr__res_high_po w=0.35 l=53
XRL8  M7   M8   VSS sky130_fd_pr__res_high_po w=0.35 l=53
XRL9  M8   M9   VSS sky130_fd_pr__res_high_po w=0.35 l=53
XRL10 M9   VSS  VSS sky130_fd_pr__res_high_po w=0.35 l=53

* estimated wire loads
cw_vfb VFB VSS 20f

.ends pr_fb
