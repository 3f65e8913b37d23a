putty-rail restart bench
* ------------------------------------------------------------------------------
* restart.sp  Start-up from a 10 us input ramp after a power-down
* ------------------------------------------------------------------------------
* The supply ramps up in 10 us from 1 us on, stays on to 60 us, ramps down
* to 0 V in 10 us, stays off for 200 us, and ramps up again in 10 us from
* 270 us on. The second start begins from the state that the power-down
* leaves, where the start-up bench begins from every node at 0 V. The run
* ends 40 us after the second ramp's start, as the start-up bench's does.
.include $ROOT/ip/pr_core.sp
.include $ROOT/ip/pr_reg.sp
.include $ROOT/ip/pr_ldo.sp

.param iload=1m

* supply and 1 uA follow each other up and down
vsup  sup   0     pwl(0 0 1u 0 11u {vdd} 60u {vdd} 70u 0 270u 0 280u {vdd})
rsup  sup   vin   0.1
vref  ref   0     0.75
rref  ref   vreft 10k
ibias vin   ibias pwl(0 0 1u 0 11u 1u 60u 1u 70u 0 270u 0 280u 1u)
rbias vin   ibias 100meg

* regulator, sense joined at the load, loaded as on the start-up bench
xldo  vin vout vout 0 vreft ibias pr_ldo
rload vout 0 {1.5/iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
* the 100 ns step bound holds through the off time; the ramps' edges are
* breakpoints of the sources
tran 5n 310u 0 100n uic
let v_out = v(vout)
wrdata restart.dat v_out
.endc
.end
