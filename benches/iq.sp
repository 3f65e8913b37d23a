putty-rail iq bench
* ------------------------------------------------------------------------------
* iq.sp  Quiescent current at 10 uA load, from power-up
* ------------------------------------------------------------------------------
.include $ROOT/ip/pr_core.sp
.include $ROOT/ip/pr_reg.sp

.param iload=10u

* supply, reference, bias; the 1 uA rises with the supply
vsup  sup   0     pwl(0 0 10u {vdd})
rsup  sup   vin   0.1
vref  ref   0     0.75
rref  ref   vreft 10k
ibias vin   ibias pwl(0 0 10u 1u)
rbias vin   ibias 100meg

* regulator, sense joined at the load; the shunts' drains join the output
* through 0 V meters, as in pr_ldo, so that each shunt's current is metered:
* vsh the ceiling shunt's, vrel the release shunt's
xreg  vin vout vout 0 vreft ibias vg vg xdg xdg vsh voc pr_reg
vsh   vout  vsh   0
vrel  vout  voc   0
vld   vout  ld    0
iload ld    0     {iload}

* input current less the load, bias current included; the shunts' currents
* are part of it, and printed apart. It is read at rest, 100-110 us after
* the ramp: the power-up charges the ceiling shunt's NSH, which its 25 nA
* reference sink empties over tens of microseconds (at tt the shunt still
* drew 0.4-3.6 uA at 40-50 us and none by 80 us; design notes)
.control
set num_threads=1
save vsup#branch vsh#branch vrel#branch vld#branch v(vout)
tran 10n 110u uic
meas tran i_in avg i(vsup) from=100u to=110u
meas tran i_load avg i(vld) from=100u to=110u
meas tran i_shunt avg i(vsh) from=100u to=110u
meas tran i_release avg i(vrel) from=100u to=110u
let iq_ua = -1e6*(i_in + i_load)
let shunt_ua = 1e6*i_shunt
let release_ua = 1e6*i_release
print iq_ua shunt_ua release_ua
.endc
.end
