# step_peak, attempt 3

Tried: the release pull-up driving VB instead of VG, so that M10 follows rather than fights it:
a second mirror output MUPB into VB (16, 32 and 64 um), its rest current returned by an NMOS on
MUB's diode sized to match (MUC), and GU coupled from VB instead of VSNS (CU 10 and 15 um square).
Last, the pull-up with the scaled CTEU of undershoot, attempt 5 (ME and M8 36 um, MUP 96 um).

Figure, tt, dev runs, 2026-12-23: MUPB 16 um 1.627 V, but the 10 uA output fell 10 mV; with MUC
matched, 1.642, 1.645 and 1.654 V, and the output rose 7-28 mV at light load; GU from VB 1.653 V
and 1.632 V with 22.8 deg of margin at 300 uA; with the scaled CTEU 1.600 V, on a loop with
under 10 deg of margin.

Why the row stays out of reach on this loop: to hold the release under 1.6 V the pass must follow
the load's 30 mA/us fall with under about 4 ns of lag (10 pC on COUT and the output's wiring),
and VB must rise 0.45 V through RZ in that time, about 100 uA of pull-up at a 50-100 mV error. A
device that gives that and is biased in weak inversion conducts at rest with a gm near M8's and
moves the crossover (design notes, entry 29). An element that is off at rest is the output shunt
at VB's ceiling, which also clamps the release's excursion of VB (entry 31); it belongs with the
gate drive's range.
