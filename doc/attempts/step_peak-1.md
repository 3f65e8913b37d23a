# step_peak, attempt 1

Tried: a class-AB pull-up on VG for the release, the plan's answer to the review's X5. An NMOS
MU (2/1) has its gate GU coupled from VSNS (about 1 pF, 500 kOhm to a diode MUB, 8/1 at 1 uA
from PB), so it rests near 0.3 uA; a PMOS diode MUD (2/1) and a mirror MUP into VG return it 8
times, and MUX (8/1) on the same gate sinks XD, so that M11 lets go of VG. The CTEU of undershoot,
attempt 4, was in place (schematic core).

Figure, tt, dev runs, 2026-12-23: step_peak 1.671 V (1.791 V without the pull-up), the input
current 3.41 mA, and no later dip: the release's 1.38-1.41 V trough 3 us after the edge is gone.
MUP 48 um gave 1.642 V. The loop model on the same operating points gave 27.9 deg of margin at
300 uA (52.8 deg with the pull-up's coupling removed). Not kept (design notes, entry 29).

Reading the release node by node: the pass is cut off within 100 ns of the edge, about 10 ns
behind the load; VOUT rises 44 mV in the first 20 ns while VG has moved 11 mV. VG cannot lead VB
by more than M10's Vsg, since M10 (96/0.5) then sinks the pull-up's current into XD, so VB's rise
through RZ sets the pace.
