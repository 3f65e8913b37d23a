putty-rail loop bench
* ------------------------------------------------------------------------------
* loop.sp  Regulator loop gain by Tian's method at VSNS
* ------------------------------------------------------------------------------
.include $ROOT/ip/pr_core.sp
.include $ROOT/ip/pr_ldo.sp

.param iload=1m

* supply, reference, bias
vsup  sup   0     {vdd}
rsup  sup   vin   0.1
vref  ref   0     0.75
rref  ref   vreft 10k
ibias vin   ibias 1u
rbias vin   ibias 100meg

* regulator, sense broken from the output
* every regulator loop crosses the VSNS wire: vi in series, ii into VOUT
xldo  vin vout vsns 0 vreft ibias pr_ldo
vi    vsns vout dc 0 ac 0
ii    0    vout dc 0 ac 0
iload vout 0 {iload}

* T = (Tv Ti - 1)/(Tv + Ti + 2); AG is VSNS to VG with vi driving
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
let tv = -{$voltage_run}.v(vout)/{$voltage_run}.v(vsns)
let ag = {$voltage_run}.v(xldo.vg)/{$voltage_run}.v(vsns)
let ib = -i(vi)
let ti = (1 - ib)/ib
let t = (tv*ti - 1)/(tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
let ag_re = real(ag)
let ag_im = imag(ag)
wrdata loop.dat t_re t_im ag_re ag_im
.endc
.end
