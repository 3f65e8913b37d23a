putty-rail line_reg bench
* ------------------------------------------------------------------------------
* line_reg.sp  Output change from 1.8 V to 1.65 V input, 3 mA
* ------------------------------------------------------------------------------
.include $ROOT/ip/pr_core.sp
.include $ROOT/ip/pr_reg.sp
.include $ROOT/ip/pr_ldo.sp

* supply steps itself from 1.8 V to 1.65 V; the corner's vdd is not used
vsup  sup   0     pwl(0 1.8 20u 1.8 30u 1.65)
rsup  sup   vin   0.1
vref  ref   0     0.75
rref  ref   vreft 10k
ibias vin   ibias 1u
rbias vin   ibias 100meg

* regulator, sense joined at the load
xldo  vin vout vout 0 vreft ibias pr_ldo
iload vout 0 3m

.control
set num_threads=1
save v(vout)
tran 10n 60u
meas tran v_high avg v(vout) from=15u to=20u
meas tran v_low  avg v(vout) from=55u to=60u
let line_reg_mv = 1000*abs(v_high - v_low)
print line_reg_mv
.endc
.end
