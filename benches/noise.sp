putty-rail noise bench
* ------------------------------------------------------------------------------
* noise.sp  Output noise at 1 mA, 10 Hz to 100 kHz
* ------------------------------------------------------------------------------
* .noise on v(vout) from the reference source: inoise is the output noise
* referred to the VREF pin, where a reference's own noise adds, and
* onoise/inoise is the reference's gain to the output. noise.py integrates
* the density and checks that the regulator's resistors make thermal noise.
.include $ROOT/ip/pr_core.sp
.include $ROOT/ip/pr_reg.sp
.include $ROOT/ip/pr_ldo.sp

.param iload=1m

* supply, reference, bias
* the reference's and the bias source's resistors are noiseless: their
* noise belongs to those sources, and the figure is the regulator's alone
vsup  sup   0     {vdd}
rsup  sup   vin   0.1
vref  ref   0     dc 0.75 ac 1
rref  ref   vreft 10k noisy=0
ibias vin   ibias 1u
rbias vin   ibias 100meg noisy=0

* regulator, sense joined at the load
xldo  vin vout vout 0 vreft ibias pr_ldo
iload vout 0 {iload}

* sparse solver: KLU does not run .noise
* one summary point makes ngspice keep each device's share (noise2 plot)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option sparse
op
let vout_op_v = v(vout)
print vout_op_v
noise v(vout) vref dec 40 10 100k 1
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
setplot noise2
print all > noise_totals.txt
.endc
.end
