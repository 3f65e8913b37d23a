putty-rail ssf_loop bench
* ------------------------------------------------------------------------------
* ssf_loop.sp  Follower local loop by Tian's method at XD-XG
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

* the closed regulator with the XD-XG join opened
xreg  vin vout vout 0 vreft ibias vg vg xd xg vout vout pr_reg
iload vout 0 {iload}

* vi in series from XD to XG, ii into XD
vi    xg xd dc 0 ac 0
ii    0  xd dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vi acmag=1
ac dec 40 1 10g
set voltage_run = $curplot
alter vi acmag=0
alter ii acmag=1
ac dec 40 1 10g
let tv = -{$voltage_run}.v(xd)/{$voltage_run}.v(xg)
let ib = -i(vi)
let ti = (1 - ib)/ib
let t = (tv*ti - 1)/(tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata ssf_loop.dat t_re t_im
.endc
.end
