# settling, attempt 3

Tried: less charge on CZ. In a step VB moves by about 0.46 V, so CZ at 35 pF must lose 16 pC,
and the transient sink removes 3-4 pC in each cycle of the ringing (undershoot, attempt 3). CZ
was cut to 25 pF (11.5 pC). The model's grid over RZ, CZ, CC and CX at tt, ss_cold, ss_hot,
ff_cold, ff_hot and ss_cold at 1.95 V showed that 25 pF alone loses 9 deg at light load (39.4 deg
worst, ss_hot at 30 uA), that CC at 4 pF wins 5.5 deg of it back (44.9 deg), and that the divider
lead of attempt 2 adds the rest (50.3 deg worst). The model also gave the 100 kHz PSR at ff_hot
unchanged by the pair (24.0 against 24.1 dB), where CC at 4 pF with CZ at 35 pF lost 1.1 dB. The
change is CZ 25 pF, CC 4 pF and the 0.13 pF lead from VSNS to VFB, all in pr_reg. The core is
unchanged, so the drawn layout still holds.

Figure, core extracted, against the first cut:

| corner | undershoot | settling | first cut |
|--------|-----------|----------|-----------|
| tt | 353 mV | 1.18 us | 428 mV, 1.87 us |
| ss_cold | 277 mV | 1.90 us | 339 mV, 2.16 us |
| ss_hot | 424 mV | 1.48 us | 550 mV, 2.18 us |
| ff_cold | 316 mV | 0.85 us (met) | 381 mV, 1.71 us |
| ff_hot | 942 mV | 3.53 us | 1068 mV, 2.01 us; starts from 1.78 V (R11) |
| tt, 1.95 V | 356 mV | 1.30 us | 431 mV, 1.89 us |
| ss_cold, 1.95 V | 269 mV | 2.17 us | never settles in the record |
| ss_hot, 1.95 V | 462 mV | 2.00 us | 547 mV, 1.62 us |

Undershoot falls by 60-125 mV at every corner that starts from the right output, and settling is
met at ff_cold only. The rows that the change must keep were rerun; every one holds:

| row | figure | first cut |
|-----|--------|-----------|
| phase margin, tt | 53.7 deg (30 uA) | 53.6 deg |
| phase margin, ss_cold | 56.8 deg (10 uA) | 57.8 deg |
| phase margin, ss_hot | 53.6 deg (10 uA) | 53.7 deg |
| phase margin, ff_cold | 56.8 deg (30 uA) | |
| phase margin, ff_hot | 81.7 deg (1 mA) | 87.1 deg |
| phase margin, ss_cold and ss_hot at 1.95 V | 54.0 and 53.2 deg | 56.8 and 56.3 deg |
| loop gain, ss_cold, 1.65 V, 3 mA | 33.6 dB | 33.6 dB |
| follower margin, tt, ss_cold, ff_hot | 76.0, 75.0, 83.3 deg | 75.4 deg at tt |
| PSR at 100 kHz, ff_hot | 27.8 dB | 25.9 dB |
| PSR at DC, ff_hot, ff_cold, tt | 37.0, 40.1, 40.7 dB | 37.0, 40.1, 40.7 dB |
| load regulation, tt, ff_cold | 4.4, 4.3 mV | |
| load regulation, ss_cold | 7.0 mV (missed) | 7.0 mV (missed) |
| line regulation, ss_cold | 4.8 mV | |
| start-up, tt, ss_cold, ff_cold | 11.1, 15.7, 10.2 us; peak 1.534 V | |
| quiescent current, tt | 19.7 uA | 19.7 uA |
| output on ss silicon at 1.95 V | 1.4991, 1.5045 V | 1.4991, 1.5045 V |

With less charge the second droop that the first cut shows at ss_hot (0.96 V at 0.63 us, design
notes) is gone, and the ringing ends at 0.45 us instead of 0.6 us (tt). What is left of the
settling time is a tail: the output is 30 mV low at 0.8 us and 13 mV low at 1.0 us, and recovers
at the pace of VDDEA, which the ringing has pulled 65 mV down and which comes back through RF and
CF (0.57 us).

The Verilog-A model that has since landed (model/fit.py, model/pr_ldo.va) places no passive
from VSNS to VFB, and the fit stops on XCFF. With the fit told to leave XCFF out, the model's
undershoot agrees within 15.0 % at tt, 8.9 % at ss_cold, 7.4 % at ss_hot and 16.1 % at ff_cold,
against 0.7 %, 2.2 % and 12.2 % (tt, ff_cold, ss_hot) before. The model takes VFB as k_fb times
VSNS with no lag, so it cannot show what the lead gains. Without the lead (CZ 25 pF and CC 4 pF
only) the model agrees within 1.6 %, 3.4 % and 2.1 % (tt, ff_cold, ss_hot), the step gives
399 mV and 1.26 us at tt, 317 mV and 2.01 us at ss_cold, 465 mV and 1.30 us at ss_hot and 355 mV
and 0.95 us at ff_cold, the worst margin is 49.3 deg (ss_hot, 100 uA, 1.95 V), and ss_cold at
1.95 V again never settles in the record. The start-up peak there rises to 1.585 V.

Run: `signoff sim signoff/ldo.toml load_step|loop|ssf_loop|psr|load_reg|line_reg|startup|iq|vout
--corner C -j 1 --out build/so/NAME`, one bench at one corner, at the corners in the tables, and
the same benches on an unchanged checkout for the first cut's column, 2026-12-23. The model bench
(`signoff sim signoff/ldo.toml model --corner C`) and the runs without the lead were made on a
checkout of the project with the Verilog-A model. Model: the grid over RZ 5 and 7.5 kOhm (10 kOhm
in part; the grid was stopped there), CZ 15-35 pF, CC 2 and 4 pF and CX 20 and 30 pF, on
model/loop.py at the six operating points of each corner.

Next: the sink must act in proportion to the error and without the amplifier's lag (undershoot,
attempt 3); the charge on CZ then sets the settling time. The ff_hot row is judged again once the
output starts from 1.5 V there.
