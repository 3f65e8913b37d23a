putty-rail iq bench
* ------------------------------------------------------------------------------
* iq.sp  Quiescent current at 10 uA load, from power-up
* ------------------------------------------------------------------------------
.include $ROOT/ip/pr_core.sp
.include $ROOT/ip/pr_reg.sp
.include $ROOT/ip/pr_ldo.sp

* supply, reference, bias; the 1 uA rises with the supply
vsup  sup   0     pwl(0 0 10u {vdd})
rsup  sup   vin   0.1
vref  ref   0     0.75
rref  ref   vreft 10k
ibias vin   ibias pwl(0 0 10u 1u)
rbias vin   ibias 100meg

* regulator, sense joined at the load
xldo  vin vout vout 0 vreft ibias pr_ldo
iload vout 0 10u

* input current less the load, bias current included
.control
set num_threads=1
save vsup#branch v(vout)
tran 10n 50u uic
meas tran i_in avg i(vsup) from=40u to=50u
let iq_ua = -1e6*i_in - 10
print iq_ua
.endc
.end
