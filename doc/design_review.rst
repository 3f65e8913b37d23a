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
the review of the first cut, V1-V5 from the review of the revised dynamics, W1-W7 from running the drawn design and reading its waveforms, X1-X5 from the review of the third dynamics plan, and Z1-Z2 from start-up runs beyond the specification's first power-up.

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
     - a CTEU at VB (ME coupled from VSNS, mirrored 1:8 into VB) in place of the transient sink; slew budgets count CZ through RZ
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
     - RF 11.4 kOhm, CF 100 pF; the FVF and the CTEU are the fast paths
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
     - the CTEU; a VSET clamp was tried and not kept (design notes, entry 30); step_peak rows on the release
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
     - Miller capacitor removed; VB shunted to VIN, with a CTEU at VB for the step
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
     - no load-following sink from VB; MB4B's 2 uA from NB stays for start-up, the CTEU being supplied from VDDEA; start-up runs from 0 V with uic, VG starting low
     - startup_time, startup_peak at every corner including ff_cold and ss_cold, both loads
     - met but at ff_hot 10 uA (R11)
   * - W1
     - VB must fall 0.46 V with CZ holding 11.5 pC; with the transient sink's coupling cut the output falls 1.49 V, with it the step hangs on that sink
     - high
     - CTEU: ME (pfet_01v8_lvt 12/1, n-well at VDDEA) coupled from VSNS by 1 pF, biased near cut-off through 500 kOhm, degenerated by RS, mirrored 1:8 into VB; MTS, CT and RT removed; two units of MB4B kept for start-up (design notes, entries 26-28 and 33)
     - undershoot, settling at every corner; model/loop.py with the CTEU's devices
     - open: one dip with no relaxation; undershoot 292-382 mV, settling 1.86-3.29 us (signoff/pending, six attempts, three on this design)
   * - W2
     - The sink driven from VSET relaxes: VB to 0.29 V, 13.5 mA from the input, VOUT 1.78 V in the load increase, 4-5 cycles at 11 MHz
     - high
     - no element whose gain follows a slow node's exponential swing: the CTEU follows the dip itself; rows step_peak and step_input_peak at every corner and on slow silicon at 1.95 V
     - step_peak, step_input_peak (and _ss_1v95); step.py prints second_dip_mv
     - done: input peak 3.20-4.27 mA (4.68 mA at 1.95 V), met; no second cycle after the dip
   * - W3
     - Release: VOUT 1.79 V (1.90-1.94 V at 1.95 V in), then a dip to 1.37 V 3.5 us later
     - high
     - a class-AB pull-up on VG was run (1.64-1.70 V) and not kept for its cost in margin (design notes, entry 29); the output shunt at VB's ceiling is the next step (entry 31)
     - step_peak on the release; attempts step_peak 1-3
     - open: 1.647-1.893 V (1.911-1.935 V at 1.95 V); three attempts
   * - W4
     - ff_hot, 10 uA: the output sits at 1.78 V (VG ceiling), so the rows met there do not measure a regulating loop
     - high
     - the output shunt at VB's ceiling, with the gate drive's range
     - load_reg, startup at ff_hot; a row at tt, 85 C
     - open: not built yet (signoff/pending)
   * - W5
     - The model agrees on undershoot but not on the waveform; doubling any of 12 parameters still passes the 15 % row; eight fit functions untested
     - medium
     - the model bench prints its settling and step_peak beside the circuit's; doc/model_step.png plots both steps at tt; known-answer tests for each fit function come with the gate drive's range
     - model_agreement; model step plot; tests/test_fit.py, a known answer and a garbled input for each block fit
     - done: the printed figures, the plot and the fit's tests, which a doubled q_mb5, cf, k_mb4a, cgd or copied cc, cz, cx or COUT fails; the 15 % row alone still passes such a model
   * - W6
     - The loop bench split the diode-connected pull-up slice across its break and excited two regulators in one .ac run
     - high
     - XMS2 whole on the pass side; one regulator broken at the gate and at VSNS, one break excited per run; margin.py takes the worse break; headroom.py prints Vds - Vdsat of M8, the VB sinks and M10 (design notes, entry 25)
     - phase_margin, loop_gain at every corner; tests of margin.py and headroom.py
     - done: see the README's results for the worst margin and loop gain, judged at the worse break
   * - W7
     - ss_cold, 1.65 V, 3 mA: VB 81 mV, the VB sinks and M10 below saturation; control gain 10.8 dB, load regulation 7.0 mV
     - high
     - the loop bench prints Vds - Vdsat of M8, the VB sinks and M10; the floor is raised with the gate drive's range
     - load_reg, loop_gain at ss_cold; loop bench's vds margins
     - open: the bench reads -0.036 V on the VB sinks and -0.009 V on M10 at ss_cold, 3 mA, 1.65 V; load_reg there 6.3 mV
   * - X1
     - Without a capacitor at VB the margin is 2-9 deg; CC, the CTEU and the amplifier add transconductance into VB, not a zero
     - high
     - RZ-CZ kept: RZ 5 kOhm, CZ 35 pF, from a model sweep of CZ, CC, RZ and CE with the CTEU in place (design notes, entry 29)
     - phase_margin at six loads, every corner; phase_margin_ss_1v95
     - met at the locked corners; open on slow silicon at 1.95 V (38.3 deg, three attempts)
   * - X2
     - The amplifier saturates in the step and M8 is off after VOUT returns, so the output overshoots and the cycle repeats
     - high
     - a VSET clamp against a replica of M8 was run and not kept (design notes, entry 30); with the CTEU the output rises after the dip without overshoot
     - step_peak, settling; second_dip_mv
     - done as a run: the load-step bench prints second_dip_mv at every corner; no overshoot cycle after the dip
   * - X3
     - M7 at a quarter of M6 gives 11 uS into VB; a wider M7 regenerates at 10 uA
     - high
     - a separate CTEU device, gate coupled from VSNS, biased near cut-off, degenerated, mirrored into VB; M7 keeps its quarter width
     - undershoot at ss_cold and ss_hot; phase_margin at 10 uA
     - built; undershoot open (see W1); phase_margin at 10 uA met
   * - X4
     - ss_cold, 1.65 V: VG's 0.48 V swing at 80 uA takes 44 ns, beyond the 40 ns budget, and M11 at 118 uA leaves M10 below saturation
     - medium
     - read from the step at ss_cold: M11 sinks 52 uA at 3 mA at rest with M10 at 56 mV of Vsd against 65 mV of Vdsat; the budget's fix belongs with the floor at ss_cold (W7)
     - undershoot at ss_cold; loop bench's m10 vds margin
     - open with W7
   * - X5
     - Release with a 30 ns lag reaches 1.635 V, over step_peak
     - high
     - a class-AB pull-up on VG (lag under 20 ns, 1.64-1.70 V at tt) was run and not kept; the shunt's turn-on is budgeted with the gate drive's range
     - step_peak on the release
     - open: the release peak stands in step_peak (three attempts)
   * - Z1
     - Slow ramp, brown-out or late bias at ss_cold, 10 uA: the release shunt refires every cycle (84 mV pp, 8.7 MHz)
     - high
     - MLH lifts the hold while the shunt fires (design notes, entry 62)
     - startup_slow_ramp, startup_slow_ramp_rest
     - met
   * - Z2
     - Restart after a power-down at ss_cold, 3 mA: VSET stays charged, VB's clamp sits 0.12 V higher, 21.4 us to settle
     - medium
     - bleed sinks from NB on VSET and VC (design notes, entry 64)
     - restart_time
     - met
