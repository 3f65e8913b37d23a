putty-rail load_step bench
* ------------------------------------------------------------------------------
* load_step.sp  10 uA to 3 mA and back, 100 ns edges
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
* rise at 10 us, fall at 30 us; step.py is given the same edges and reads
* the input current, i_in, beside the output
xldo  vin vout vout 0 vreft ibias pr_ldo
iload vout 0 pwl(0 10u 10u 10u 10.1u 3m 30u 3m 30.1u 10u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) i(vsup) v(xldo.xreg.vddea) v(xldo.xreg.es)
tran 2n 50u 0 2n
let v_out = v(vout)
* i(vsup) flows into the source's + terminal; the input draws its negative
let i_in = -i(vsup)
wrdata step.dat v_out i_in

* the amplifier's supply and the CTEU 0.5 us into the rise, printed for
* the settling's record: VDDEA's sag below its level before the edge, and
* ME's current through RS (MES sinks that times the mirror's ratio)
let vddea = v(xldo.xreg.vddea)
let rs_drop = v(xldo.xreg.vddea) - v(xldo.xreg.es)
meas tran vddea_rest find vddea at=9.99u
meas tran vddea_late find vddea at=10.5u
meas tran rs_late find rs_drop at=10.5u
let rs = @r.xldo.xreg.xrs.rhead[resistance] + @r.xldo.xreg.xrs.rbody[resistance]
let vddea_sag_mv = 1000*(vddea_rest - vddea_late)
let cteu_me_ua = 1e6*rs_late/rs
print vddea_sag_mv cteu_me_ua
.endc
.end
