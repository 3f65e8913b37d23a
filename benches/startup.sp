putty-rail startup bench
* ------------------------------------------------------------------------------
* startup.sp  Start-up from an input ramp, 10 us unless a row sets ramp
* ------------------------------------------------------------------------------
.include $ROOT/ip/pr_core.sp
.include $ROOT/ip/pr_reg.sp
.include $ROOT/ip/pr_ldo.sp

.param iload=1m ramp=10u

* the run ends three ramp times and 10 us after the ramp's start (41 us for
* 10 us), so that a slower ramp leaves time to see the output at rest
.csparam tstop={1u + 3*ramp + 10u}

* supply ramps from 1 us on; the 1 uA rises with it
vsup  sup   0     pwl(0 0 1u 0 {1u + ramp} {vdd})
rsup  sup   vin   0.1
vref  ref   0     0.75
rref  ref   vreft 10k
ibias vin   ibias pwl(0 0 1u 0 {1u + ramp} 1u)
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
tran 5n $&tstop 0 5n uic
let v_out = v(vout)
wrdata startup.dat v_out
.endc
.end
