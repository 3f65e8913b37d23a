..
   ------------------------------------------------------------------------------
   design_review.rst  Review findings and the tests that cover them
   ------------------------------------------------------------------------------

putty-rail: design review
=========================

The plan was reviewed before the first cut, after it, and again when its dynamics were revised,
by reading and hand calculation. Each finding is a failing case that the review could show. Its
fix is folded into the design or listed as open, and a test, row or run covers it. The status
column is as of the sign-off runs named in the README.

The findings are listed in the table below. R1-R14 come from the review of the plan, S1-S3 from
the review of the first cut, and V1-V5 from the review of the revised dynamics.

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
     - VB shunted to VIN by 5 kOhm and 25 pF; CC 4 pF and a 0.13 pF lead across the divider; follower current that follows the load; 20 pF at XD (design notes, loop compensation)
     - phase_margin at six loads, every corner; phase_margin_ss_1v95
     - met: 53.6 deg worst (ss_hot, 10 uA)
   * - R2
     - VB slew budget ignored CC's load
     - medium
     - transient sink at VB, gate coupled to VSET; slew budgets count CZ through RZ
     - undershoot, every corner
     - open: see the sign-off table; the step rings for 0.4 us (design notes, entry 15)
   * - R3
     - Load regulation rests on the control gain VSNS to VG, not on the loop gain
     - high
     - control gain printed (ag_dc_db)
     - load_reg; loop bench prints ag_dc_db
     - open: met at tt, ss_hot and ff_cold (4.8 mV at worst); 7.0 mV at ss_cold, where VB nears ground at 1.65 V and 3 mA; ff_hot set by the VG ceiling (R11)
   * - R4
     - PSR is about the control gain while VG is ground-referenced
     - high
     - CZ referred to VIN, so VB and VG follow the supply ripple
     - psr_dc, psr_100k, every corner
     - psr_100k met (27.8 dB worst); psr_dc met but at ff_hot, 3.0 dB short there
   * - R5
     - At 10 uA three non-dominant poles at 3 f_u leave 26 deg
     - medium
     - output dominant at 10 uA; crossing below the follower's band
     - phase_margin at 10 uA
     - met: 53.6 deg worst at 10 uA
   * - R6
     - At ss_cold and 1.65 V the pass gate cannot go low enough for 3 mA
     - high
     - M10 pfet_01v8_lvt 96/0.5, n-well at VG; pass 3.36 mm
     - loop_gain, line_reg, startup at ss_cold
     - met: 33.6 dB loop gain at ss_cold
   * - R7
     - A follower bench alone has no operating point
     - medium
     - XD and XG are pins of pr_core; ssf_loop opens their join in the closed regulator (pr_reg)
     - ssf_margin at 10 uA and 3 mA
     - met
   * - R8
     - Below the filter corner VSET follows VSNS and the FVF's correction drains away
     - medium
     - RF 11 kOhm, CF 50 pF; the FVF and the transient sink are the fast paths
     - settling, every corner
     - open: settling 1.18-3.53 us; met only at ff_cold (0.85 us)
   * - R9
     - M7 with its bulk on VIN couples the supply into MB4A
     - medium
     - M7 in an n-well at VDDEA (netlist and drawn core)
     - psr_dc; netlist and layout read
     - done
   * - R10
     - VG pulls up too slowly at start-up, output peaks to 1.6-1.7 V
     - high
     - pull-up slice on the pass gate; FVF conducts from NB before VDDEA is up
     - startup_peak at 10 uA and 3 mA
     - open at ff_hot: no regulation at 10 uA (R11) and 1.609 V at 3 mA; 1.534 V worst at the other corners
   * - R11
     - At ff_hot and 1.95 V the pass leaks more than the lightest load
     - high
     - none yet: the follower's Vsg is 52 mV at ff_hot; pass at L 0.18 analysed (design notes, entry 16)
     - load_reg, startup at ff_hot 10 uA
     - open
   * - R12
     - Follower local loop near 16 deg
     - medium
     - 20 pF MIM at XD; load-following follower current; M11 low-Vt 20/0.5
     - ssf_margin
     - met
   * - R13
     - Amplifier saturates in a step and slams M8 off; release overshoots
     - medium
     - none beyond the transient sink; no VSET clamp
     - settling; load_step prints overshoot_mv
     - open: 286 mV of overshoot on release at tt
   * - R14
     - Weak-inversion cross-coupled loads latch under mismatch
     - high
     - loads 22.5 um2, cross pair 16.9 um2, beta 3/4 by finger count, separate instances
     - no_latch, 30 samples at every corner; planted fault beta_above_one
     - met
   * - S1
     - CC does not compensate the direct M8 path, so 45 deg at 3 mA is out of reach with VB slewing at 0.25 V/us
     - high
     - Miller capacitor removed; VB shunted to VIN and followed by a transient sink
     - phase_margin, undershoot
     - margin met; undershoot open
   * - S2
     - Start-up rows pass when the output hangs at a wrong level
     - high
     - the start-up script fails unless the final output lies within 1.455-1.545 V
     - startup_time, startup_peak; test of the start-up script
     - fixed
   * - S3
     - Slow silicon never runs above 1.65 V, where its margin is lowest
     - medium
     - project rows run loop, load_step and startup on ss silicon at 1.95 V
     - phase_margin_ss_1v95 and four more rows
     - rows in place; output, margin and start-up met, step open
   * - V1
     - The follower sits inside the Miller loop that crosses near the output pole; budgeting VG's pole at 2.5 f_u leaves damping of 0.2
     - high
     - no Miller capacitor; the follower's current follows the load through a slice of the pass array (1:4 mirror into MBX) and a pull-up slice on VG
     - phase_margin at 300 uA and 3 mA, every corner; ssf_margin
     - met
   * - V2
     - At 10 uA the first stage of a Miller scheme must stay at tens of nA; counting every path it is 40-134 uS
     - high
     - the model counts all three paths and rejected both Miller schemes; VB shunt to VIN instead (design notes)
     - phase_margin at 10 uA, every corner
     - met
   * - V3
     - Load-proportional current through M8 shifts Vsg8 by 78-100 mV over the load range
     - high
     - no load-following current runs through M8; the slices feed only the follower
     - load_reg at every corner; loop (ag_dc_db)
     - met but at ff_hot (R11) and ss_cold (see R3)
   * - V4
     - A sense copy inside the core keeps a regenerative loop closed on the core side of a pass-gate break
     - high
     - both slices are cells of pr_pass on the pass gate, so every loop crosses the break; the loop bench is compared with model/loop.py at the same break
     - phase_margin, loop_gain; model/plot_loop.py
     - done; a regenerative path at 10 uA found by the model was removed (design notes, entry 11)
   * - V5
     - At start-up with VG low, a load-following sink from VB holds VB at its floor
     - high
     - no load-following sink from VB; the transient sink carries 1 uA at rest; start-up runs from 0 V with uic, VG starting low
     - startup_time, startup_peak at every corner including ff_cold and ss_cold, both loads
     - met but at ff_hot 10 uA (R11)
