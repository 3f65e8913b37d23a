* run at tt, 1.8 V, 27 C
* a deck as signoff leaves it, for the headroom script: the core sits inside
* the bench's own wrapper, which has a sink of its own at its VB
.subckt reg VIN VOUT VSS
xcore VIN VOUT VSS VSET VB VG XD core
XMW VB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
.ends reg
vsup  vin   0     1.8
xreg  vin   vout  0 reg
iload vout  0     1m
.control
op
set altshow
show m : vds vdsat > headroom_show.txt
.endc
.param vdd=1.8
.end
