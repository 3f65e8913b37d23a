putty-rail test step deck
.include $ROOT/ip/pr_ldo.sp
vsup  sup   0     {vdd}
xldo  sup vout vout 0 ref ibias pr_ldo
iload vout 0 pwl(0 10u 10u 10u 10.1u 3m 30u 3m 30.1u 10u)
.control
tran 2n 50u 0 2n
let v_out = v(vout)
wrdata step.dat v_out v(xldo.vg)
.endc
.end
