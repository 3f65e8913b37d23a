# startup_peak, attempt 1

Tried: the row misses only at ff_hot with a 10 uA load, where the output has no regulated value
to start up to: the pass leaks more than the load at the VG ceiling (review R11). The attempt is
the one recorded for load regulation, attempt 1: seven follower sizes against five pass widths
and three pass lengths, aimed at that ceiling.

Figure: no pair kept the ff_hot output at 10 uA below 1.6 V in the operating point, so no pair
can meet the row there: an output that settles above 1.6 V has passed 1.6 V on its way up. The
start-up bench was not run on the variants. Every other corner and load meets the row.

Run: dev operating points, 2026-12-23.
