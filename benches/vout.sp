putty-rail vout bench
* ------------------------------------------------------------------------------
* vout.sp  Output voltage at 1 mA after power-up
* ------------------------------------------------------------------------------
.include $ROOT/ip/pr_core.sp
.include $ROOT/ip/pr_reg.sp
.include $ROOT/ip/pr_ldo.sp

.param iload=1m

* supply, reference, bias
vsup  sup   0     pwl(0 0 10u {vdd})
rsup  sup   vin   0.1
vref  ref   0     0.75
rref  ref   vreft 10k
ibias vin   ibias pwl(0 0 10u 1u)
rbias vin   ibias 100meg

* regulator, sense joined at the load
xldo  vin vout vout 0 vreft ibias pr_ldo
iload vout 0 pwl(0 0 12u 0 13u {iload})

.control
set num_threads=1
save v(vout)
tran 10n 40u uic
meas tran vout_v avg v(vout) from=35u to=40u
.endc
.end
