Pre-driver skew, attempt 1: the design as built
===============================================

Row: pad.predrv_skew_ps <= 15 ps (the plan's budget), project rows predrv_skew_cold (ss
devices, wcs passives, 1.14 V, -40 C) and predrv_skew_hot_lowv (ff devices, bcs passives,
1.14 V, 125 C).  Pad bench, schematic, 2026-12-20.

Tried: the pull-down's off edge MOS-dominated, its on edge poly-dominated (doc/failures.rst
item 22), which took the skew's spread over the locked corners from 33 ps to 3 to 11 ps.

Figures: 8.9 / 11.1 / 3.4 ps at tt / slow / fast; 52.2 ps at slow_cold, 23.4 ps at
fast_hot_lowv.  Both pad edges follow the pull-down (the rise is it letting go, the fall is
it taking hold), so a threshold shift moves them apart: 75.6 ps of spread over the five
corners.  Kept: the best figures of the three attempts.
