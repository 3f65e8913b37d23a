putty-rail latch bench
* ------------------------------------------------------------------------------
* latch.sp  Gain-boost stage hysteresis, a slow ramp up and down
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

* differential input about 0.75 V, a triangle from -15 mV up to +15 mV and
* back: the mismatch run's offsets stay within 9 mV and a cross-coupled pair
* above its loads latches over 6-18 mV
vcm   cm   0 0.75
vdiff vfb  cm pwl(0 -15m 3 15m 6 -15m)
vref  vref 0 0.75

* a transient ramp, not a dc sweep: under the sign-off's HSPICE compatibility
* (ngbehavior=hsa) ngspice solves each dc point afresh from its junction
* guesses, and on the extracted core with mismatch that restart sent the
* follower's open loop (VG and XD; neither the pass gate nor CX is here) into
* a Newton cycle, so that every point fell back on gmin stepping, 4-6 minutes
* a sample. A ramp carries each state into the next time point, so the down
* leg starts from the state the up leg left. 3 s a leg is quasi-static: the
* lag reads 1.4 uV of hysteresis at 3 ms a leg and 0.2 uV at 30 ms; from 3 s
* on what is left is the solver's own, 0.24 uV at most, the same at 30 s.
* Steps of at most 10 ms, 0.1 mV of input, resolved onto a 10 uV grid of
* rows, one file a leg (design notes)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1m 6 0 10m
let vdall = v(vfb) - v(vref)
let voall = v(vset) - v(vc)
linearize vdall voall
set ramp = $curplot
setplot new
let row = vector(3001)
setscale row
let vd = {$ramp}.vdall[0,3000]
let vo = {$ramp}.voall[0,3000]
wrdata latch_up.dat vd vo
let vd = {$ramp}.vdall[3000,6000]
let vo = {$ramp}.voall[3000,6000]
wrdata latch_down.dat vd vo
.endc
.end
