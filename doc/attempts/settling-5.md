# settling, attempt 5

Tried: a stronger CTEU with M8 scaled beside it (undershoot, attempt 5, which gives the runs).

Figure, schematic core, tt, dev runs, 2026-12-23: 1.37, 1.22 and 1.07 us with ME and M8 at 24, 36
and 48 um, against 1.55 us at 12 um. The recovery shortens because the plateau after the dip
sits at a smaller error. The loop model gives 5.7 deg of margin at 300 uA for the largest, so
none was kept (design notes, entry 29).
