putty-rail latch bench
* ------------------------------------------------------------------------------
* latch.sp  Gain-boost stage hysteresis, DC sweep up and down
* ------------------------------------------------------------------------------
.include $ROOT/ip/pr_core.sp

* the control core on a held sense line and amplifier supply, with VB held
* where the regulator puts it at 1 mA; the amplifier sees its own FVF load
vin   vin   0 {vdd}
vsns  vsns  0 1.5
vddea vddea 0 1.45
vb    vb    0 0.8
ibias vin   ibias 1u
* the CTEU's gate GE sits on its bias diode GB, as RE holds it at DC, and
* ME's source on VDDEA (RS drops about 1 mV)
xcore vin vsns vddea 0 vref vfb ibias vg vc vb xdg xdg slice vset gb gb vddea nsh vsns
+ rla rla vin vset vsns pr_core

* differential input about 0.75 V
vcm   cm   0 0.75
vdiff vfb  cm 0
vref  vref 0 0.75

* sweep up, then down from the last state, over +-15 mV: the mismatch run's
* offsets stay within 1 mV and a cross-coupled pair above its loads latches
* over 6-18 mV. latch.py interpolates each crossing, so 100 uV steps resolve
* far below the 0.1 mV row. At 50 uV over +-30 mV ngspice fell back on gmin
* stepping at every point of the extracted core in some samples, up to 10
* minutes a sample (design notes)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdiff -15m 15m 100u
let vd = v(vfb) - v(vref)
let vo = v(vset) - v(vc)
wrdata latch_up.dat vd vo
dc vdiff 15m -15m -100u
let vd = v(vfb) - v(vref)
let vo = v(vset) - v(vc)
wrdata latch_down.dat vd vo
.endc
.end
