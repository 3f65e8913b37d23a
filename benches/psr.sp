putty-rail psr bench
* ------------------------------------------------------------------------------
* psr.sp  Supply rejection at 3 mA, 1.8 V input
* ------------------------------------------------------------------------------
.include $ROOT/ip/pr_core.sp
.include $ROOT/ip/pr_reg.sp
.include $ROOT/ip/pr_ldo.sp

.param iload=3m

* supply with the AC stimulus, reference, bias
vsup  sup   0     dc {vdd} ac 1
rsup  sup   vin   0.1
vref  ref   0     0.75
rref  ref   vreft 10k
ibias vin   ibias 1u
rbias vin   ibias 100meg

* regulator, sense joined at the load
xldo  vin vout vout 0 vreft ibias pr_ldo
iload vout 0 {iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1 100meg
let h = v(vout)/v(vin)
let h_re = real(h)
let h_im = imag(h)
wrdata psr.dat h_re h_im
.endc
.end
