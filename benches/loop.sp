putty-rail loop bench
* ------------------------------------------------------------------------------
* loop.sp  Regulator loop gain by Tian's method at the pass gate and at VSNS
* ------------------------------------------------------------------------------
.include $ROOT/ip/pr_core.sp
.include $ROOT/ip/pr_reg.sp

.param iload=1m

* supply, reference, bias
vsup  sup   0     {vdd}
rsup  sup   vin   0.1
vref  ref   0     0.75
rref  ref   vreft 10k
ibias vin   ibias 1u
rbias vin   ibias 100meg

* one regulator, broken at the pass gate (VGC core side, VGP pass side) and
* at the sense wire; the follower's XD-XG join stays closed, and the shunts'
* drains are on the output side of the sense break, as the pass is
xreg  vin vout vsns 0 vreft ibias vgc vgp xdg xdg vout vout pr_reg
iload vout  0    {iload}

* gate break: vgi in series, igi into the core side
vgi   vgp   vgc  dc 0 ac 0
igi   0     vgc  dc 0 ac 0

* VSNS break: vsi in series, isi into the output side
vsi   vsns  vout dc 0 ac 0
isi   0     vout dc 0 ac 0

* one break excited per run: a 0 V source with ac 0 is a short and a
* current source with ac 0 is open, so the other break is whole.
* T = (Tv Ti - 1)/(Tv + Ti + 2) at each break; AG is VSNS to VG
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point: vds and vdsat of every MOS, for headroom.py
op
set altshow
show m : vds vdsat > loop_op.txt

* pass gate
alter vgi acmag=1
ac dec 40 1 10g
set voltage_run = $curplot
alter vgi acmag=0
alter igi acmag=1
ac dec 40 1 10g
set gate_run = $curplot
alter igi acmag=0
let tv = -{$voltage_run}.v(vgc)/{$voltage_run}.v(vgp)
let ib = -i(vgi)
let ti = (1 - ib)/ib
let t = (tv*ti - 1)/(tv + ti + 2)

* sense wire
alter vsi acmag=1
ac dec 40 1 10g
set voltage_run = $curplot
alter vsi acmag=0
alter isi acmag=1
ac dec 40 1 10g
alter isi acmag=0
let tv = -{$voltage_run}.v(vout)/{$voltage_run}.v(vsns)
let ag = {$voltage_run}.v(vgc)/{$voltage_run}.v(vsns)
let ib = -i(vsi)
let ti = (1 - ib)/ib
let t = (tv*ti - 1)/(tv + ti + 2)

let t_re = real({$gate_run}.t)
let t_im = imag({$gate_run}.t)
let ag_re = real(ag)
let ag_im = imag(ag)
wrdata loop.dat t_re t_im ag_re ag_im
let t_re = real(t)
let t_im = imag(t)
wrdata loop_vsns.dat t_re t_im
.endc
.end
