putty-rail startup bench
* ------------------------------------------------------------------------------
* startup.sp  Start-up from a 10 us input ramp
* ------------------------------------------------------------------------------
.include $ROOT/ip/pr_core.sp
.include $ROOT/ip/pr_reg.sp
.include $ROOT/ip/pr_ldo.sp

.param iload=1m

* supply ramps in 10 us from 1 us on; the 1 uA rises with it
vsup  sup   0     pwl(0 0 1u 0 11u {vdd})
rsup  sup   vin   0.1
vref  ref   0     0.75
rref  ref   vreft 10k
ibias vin   ibias pwl(0 0 1u 0 11u 1u)
rbias vin   ibias 100meg

* regulator, sense joined at the load
* the load is the resistor that draws {iload} at 1.5 V: a current sink
* would drag the output below ground before the pass conducts
xldo  vin vout vout 0 vreft ibias pr_ldo
rload vout 0 {1.5/iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
tran 5n 41u 0 5n uic
let v_out = v(vout)
wrdata startup.dat v_out
.endc
.end
