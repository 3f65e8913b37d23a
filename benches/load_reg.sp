putty-rail load_reg bench
* ------------------------------------------------------------------------------
* load_reg.sp  DC load regulation, 10 uA to 3 mA
* ------------------------------------------------------------------------------
.include $ROOT/ip/pr_core.sp
.include $ROOT/ip/pr_reg.sp
.include $ROOT/ip/pr_ldo.sp

* supply, reference, bias
vsup  sup   0     {vdd}
rsup  sup   vin   0.1
vref  ref   0     0.75
rref  ref   vreft 10k
ibias vin   ibias 1u
rbias vin   ibias 100meg

* regulator, sense joined at the load
xldo  vin vout vout 0 vreft ibias pr_ldo
iload vout 0 pwl(0 10u 20u 10u 21u 3m)

* plateaus long enough for the filter and EA to settle
.control
set num_threads=1
save v(vout)
tran 10n 60u
meas tran v_light avg v(vout) from=15u to=20u
meas tran v_heavy avg v(vout) from=55u to=60u
let load_reg_mv = 1000*abs(v_light - v_heavy)
print load_reg_mv
.endc
.end
