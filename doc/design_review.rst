..
   ------------------------------------------------------------------------------
   design_review.rst  Review findings and the tests that cover them
   ------------------------------------------------------------------------------

putty-rail: design review
=========================

The plan was reviewed before the first cut, after it, and again when its dynamics were revised,
by reading and hand calculation. Each finding is a failing case that the review could show. Its
fix is folded into the design or listed as open, and a test, row or run covers it. The status
column is as of the sign-off run named in the README.

The findings are listed in the table below. R1-R14 come from the review of the plan, S1-S3 from
the review of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Saturated pass at 1.8-1.95 V and 3 mA puts the output pole at 2-6 MHz; no pole order gives 45 deg
     - high
     - CC (VSNS to VC) as planned, plus a 60 pF Miller capacitor CM (VSNS to VB) and 10 pF at XD
     - phase_margin at six loads, every corner
     - open: 35.6 deg worst measured, undefined at 10 uA
   * - R2
     - VB slew budget ignored CC's load
     - medium
     - slew budgets count the compensation load
     - undershoot, every corner
     - open: 478 mV worst; CM now dominates VB's load
   * - R3
     - Load regulation rests on the control gain VSNS to VG, not on the loop gain
     - high
     - control gain printed (ag_dc_db), 41-45 dB at tt
     - load_reg; loop bench prints ag_dc_db
     - met at four corners (4.3 mV worst), missed at ff_hot (pass leakage, R11)
   * - R4
     - PSR is about the control gain while VG is ground-referenced
     - high
     - none yet; VG still ground-referenced
     - psr_dc, psr_100k, every corner
     - open: 39.4 dB at DC (ff_hot), 10.1 dB at 100 kHz
   * - R5
     - At 10 uA three non-dominant poles at 3 f_u leave 26 deg
     - medium
     - measured instead of budgeted
     - phase_margin at 10 uA
     - open: the VSNS break gives no margin at 10 uA (notes, entry 6)
   * - R6
     - At ss_cold and 1.65 V the pass gate cannot go low enough for 3 mA
     - high
     - M10 pfet_01v8_lvt, n-well at VG, W 20 L 0.5; pass 3.2 mm
     - loop_gain, line_reg, startup at ss_cold
     - met: 33.4 dB loop gain, 4.25 mV line regulation; start-up slow (36.5 us)
   * - R7
     - A follower bench alone has no operating point
     - medium
     - XD and XG are pins of pr_core; the ssf_loop bench opens their join in the closed regulator
     - ssf_margin at 10 uA and 3 mA
     - met: 60.0 deg worst
   * - R8
     - Below the filter corner VSET follows VSNS and the FVF's correction drains away
     - medium
     - the FVF stays the fast path; tau_F = 10 kOhm x 50 pF = 0.5 us
     - settling, every corner
     - open: 5.0 us worst settling
   * - R9
     - M7 with its bulk on VIN couples the supply into MB4A
     - medium
     - M7 in an n-well at VDDEA (netlist, pr_fvf)
     - psr_dc; netlist read
     - done in the netlist; psr_dc open at ff_hot
   * - R10
     - VG pulls up too slowly at start-up, output peaks to 1.6-1.7 V
     - high
     - none beyond MB3 (5 uA); FVF conducts from NB before VDDEA is up
     - startup_peak at 10 uA and 3 mA
     - met where measured (1.558 V worst); ff_hot 10 uA never regulates (R11)
   * - R11
     - At ff_hot and 1.95 V the pass leaks more than the lightest load
     - high
     - none yet; needs a pull-up that takes VG to VIN - 0.1 V, or an output sink
     - load_reg, startup at ff_hot 10 uA
     - open: output 1.695 V at ff_hot, 10 uA
   * - R12
     - Follower local loop near 16 deg
     - medium
     - 10 pF MIM at XD makes XD dominant; M11 W 10 L 0.5
     - ssf_margin
     - met: 60.0 deg worst
   * - R13
     - Amplifier saturates in a step and slams M8 off; release overshoots
     - medium
     - none yet (no VSET clamp)
     - settling; load_step prints overshoot_mv
     - open: about 300 mV overshoot on release at tt
   * - R14
     - Weak-inversion cross-coupled loads latch under mismatch
     - high
     - loads 22.5 um2, cross pair 16.9 um2, beta 0.75, separate instances
     - no_latch, 30 samples at every corner; planted fault beta_above_one
     - met: hysteresis 7.5e-10 mV worst; the fault is caught
   * - S1
     - CC does not compensate the direct M8 path, so 45 deg at 3 mA is out of reach with VB slewing at 0.25 V/us
     - high
     - CM from VSNS to VB compensates the M8 path too; a low-gain VB with load-following bias remains to be tried
     - phase_margin, undershoot
     - open: margin 58.6 deg at tt 3 mA but 35.6 deg worst; undershoot missed as the case predicts
   * - S2
     - Start-up rows pass when the output hangs at a wrong level
     - high
     - the start-up script fails unless the final output lies within 1.455-1.545 V, and its test holds a hang at 0.9 V
     - startup_time, startup_peak; test of the start-up script
     - fixed: ff_hot at 10 uA now fails as it should
   * - S3
     - Slow silicon never runs above 1.65 V, where its margin is lowest
     - medium
     - project rows run loop, load_step and startup on ss silicon at 1.95 V, at -20 and 85 C
     - phase_margin_ss_1v95, undershoot_ss_1v95, settling_ss_1v95, startup_time_ss_1v95, startup_peak_ss_1v95
     - rows in place; 32.2 deg at ss_cold 300 uA, lower than at 1.65 V as the case predicts
