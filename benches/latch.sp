putty-rail latch bench
* ------------------------------------------------------------------------------
* latch.sp  Gain-boost stage hysteresis, DC sweep up and down
* ------------------------------------------------------------------------------
* the amplifier on its filtered supply, loaded by the FVF stage
* VSNS and VB held where the regulator puts them at 1 mA
vin   vin   0 {vdd}
vsns  vsns  0 1.5
vddea vddea 0 1.45
vb    vb    0 0.8
ibias vin   ibias 1u
xbias vin 0 ibias nb pb pr_bias
xea   vddea 0 vfb vref vset vc nb pr_ea
xfvf  vsns vddea 0 vset vc vb nb pr_fvf

* differential input about 0.75 V
vcm   cm   0 0.75
vdiff vfb  cm 0
vref  vref 0 0.75

* sweep up, then down from the last state
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdiff -30m 30m 10u
let vd = v(vfb) - v(vref)
let vo = v(vset) - v(vc)
wrdata latch_up.dat vd vo
dc vdiff 30m -30m -10u
let vd = v(vfb) - v(vref)
let vo = v(vset) - v(vc)
wrdata latch_down.dat vd vo
.endc
.end
