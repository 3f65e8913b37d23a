putty-rail test step deck
.include $ROOT/ip/pr_ldo.sp
vsup  sup   0     {vdd}
xldo  sup vout vout 0 ref ibias pr_ldo
iload vout 0 pwl(0 10u 10u 10u 10.1u 3m 30u 3m 30.1u 10u)
.control
save v(vout) v(xldo.xreg.vddea) i(vsup)
tran 2n 50u 0 2n
let v_out = v(vout)
wrdata step.dat v_out
let vddea = v(xldo.xreg.vddea)
meas tran vddea_rest find vddea at=9.99u
let rs = @r.xldo.xreg.xrs.rhead[resistance]
let sag = 1000*(vddea_rest - vddea)
let vddea_rs = vddea/rs
let vddea2 = v(vout)
print sag vddea_rs
print vddea2
.endc
.end
