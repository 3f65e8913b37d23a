putty-rail loop bench
* ------------------------------------------------------------------------------
* loop.sp  Regulator loop gain by Tian's method at the pass gate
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

* regulator broken between the core's VG and the pass array's gate
* every regulation loop runs through the pass gate, the follower's local
* loop and the sense slices included: vi in series, ii into the core side
xgate vin vout vout 0 vreft ibias vgc vgp xdg xdg pr_reg
vi    vgp   vgc  dc 0 ac 0
ii    0     vgc  dc 0 ac 0
iload vout  0    {iload}

* the same regulator broken at the sense wire, printed beside, with its
* own 1 uA: two regulators on one bias pin would each get half
ibias2 vin  ibias2 1u
rbias2 vin  ibias2 100meg
xsns  vin vout2 vsns2 0 vreft ibias2 vg2 vg2 xd2 xd2 pr_reg
vi2   vsns2 vout2 dc 0 ac 0
ii2   0     vout2 dc 0 ac 0
iload2 vout2 0   {iload}

* T = (Tv Ti - 1)/(Tv + Ti + 2) at each break; AG is VSNS to VG
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vi acmag=1
alter vi2 acmag=1
ac dec 40 1 10g
set voltage_run = $curplot
alter vi acmag=0
alter vi2 acmag=0
alter ii acmag=1
alter ii2 acmag=1
ac dec 40 1 10g
let tv = -{$voltage_run}.v(vgc)/{$voltage_run}.v(vgp)
let ib = -i(vi)
let ti = (1 - ib)/ib
let t = (tv*ti - 1)/(tv + ti + 2)
let tv2 = -{$voltage_run}.v(vout2)/{$voltage_run}.v(vsns2)
let ag = {$voltage_run}.v(vg2)/{$voltage_run}.v(vsns2)
let ib2 = -i(vi2)
let ti2 = (1 - ib2)/ib2
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let t_re = real(t)
let t_im = imag(t)
let ag_re = real(ag)
let ag_im = imag(ag)
wrdata loop.dat t_re t_im ag_re ag_im
let t_re = real(t2)
let t_im = imag(t2)
wrdata loop_vsns.dat t_re t_im
.endc
.end
