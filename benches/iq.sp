putty-rail iq bench
* ------------------------------------------------------------------------------
* iq.sp  Quiescent current at 10 uA load, from power-up
* ------------------------------------------------------------------------------
.include $ROOT/ip/pr_core.sp
.include $ROOT/ip/pr_reg.sp

* supply, reference, bias; the 1 uA rises with the supply
vsup  sup   0     pwl(0 0 10u {vdd})
rsup  sup   vin   0.1
vref  ref   0     0.75
rref  ref   vreft 10k
ibias vin   ibias pwl(0 0 10u 1u)
rbias vin   ibias 100meg

* regulator, sense joined at the load: pr_ldo's joins made here, with a
* 0 V meter from the output to the release shunt's drain
xreg  vin vout vout 0 vreft ibias vg vg xdg xdg voc pr_reg
vsh   vout  voc   0
iload vout 0 10u

* input current less the load, bias current included; the shunt's current
* is part of it, and printed apart
.control
set num_threads=1
save vsup#branch vsh#branch v(vout)
tran 10n 50u uic
meas tran i_in avg i(vsup) from=40u to=50u
meas tran i_shunt avg i(vsh) from=40u to=50u
let iq_ua = -1e6*i_in - 10
let shunt_ua = 1e6*i_shunt
print iq_ua shunt_ua
.endc
.end
