putty-rail test step deck
.include $ROOT/ip/pr_ldo.sp
vsup  sup   0     {vdd}
xldo  sup vout vout 0 ref ibias pr_ldo
iload vout 0 dc 3m
.control
tran 2n 50u 0 2n
let v_out = v(vout)
wrdata step.dat v_out
.endc
.end
