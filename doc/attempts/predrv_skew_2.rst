Pre-driver skew, attempt 2: the pull-down's release through an RC ramp
======================================================================

Rows as in attempt 1.  Pad bench, schematic, 2026-12-20 (doc/failures.rst item 89).

Tried: the pull-down's turn-off made to follow the NMOS threshold as its turn-on does: the
last stage's gates split, the NMOS that pulls pd low fed through an rppd RC ramp (10 kohm
rising, 5 kohm falling).

Figures: skew 87.0 / 92.2 / 86.5 / 83.3 / 93.2 ps (tt / slow / fast / slow_cold /
fast_hot_lowv), the pad's rise late; spread over the five corners 9.9 ps.  Break-before-make
-34 to -160 ps, shoot-through 675 to 1229 fC (41 to 129 before): the pull-up's turn-on was
not delayed with the pull-down's release.  Pad capacitance, termination and driver
resistance unchanged, edges 75 to 120 ps.  Not adopted.
