putty-rail ssf_loop bench
* ------------------------------------------------------------------------------
* ssf_loop.sp  Follower local loop by Tian's method at XD-XG
* ------------------------------------------------------------------------------
.include $ROOT/ip/pr_core.sp

.param iload=1m

* supply, reference, bias
vsup  sup   0     {vdd}
rsup  sup   vin   0.1
vref  ref   0     0.75
rref  ref   vreft 10k
ibias vin   ibias 1u
rbias vin   ibias 100meg

* the regulator as pr_ldo wires it, with the XD-XG join opened
xcore vin vout vddea 0 vreft vfb ibias vg vc vb xd xg pr_core
xpass vin vg vout pr_pass
xfilt vout vddea 0 pr_filt
xfb   vout vfb 0 pr_fb
xcc   vout vc sky130_fd_pr__cap_mim_m3_1 w=32 l=32 m=1
xcm   vout vb sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=48
xcx   xd   0  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=8
xcout vout 0  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=80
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
