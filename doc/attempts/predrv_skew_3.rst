Pre-driver skew, attempt 3: both drivers' gates through RC ramps
=================================================================

Rows as in attempt 1.  Pad bench, schematic, 2026-12-20 (doc/failures.rst item 90).

Tried: attempt 2 plus a 3 kohm ramp on the pull-up's turn-on; then, to take back the
release's delay on the fall, an rppd on the NOR output's rise, a weaker series PMOS, and
RC on d's fall.

Figures: break-before-make 41 to 76 ps, shoot-through 94 to 354 fC, spread 15.4 ps, but
skew 118.0 to 133.4 ps (rise late), pad delay 342 to 495 ps (213 to 352 before), the rise
62.5 ps at fast (limit 60).  The three delays on the fall widened the spread to 59 to 75
ps.  Cause: the ramp that makes the release follow the threshold costs about 100 ps, and
the fall needs a matching delay that follows neither threshold nor drive.  Not adopted.

Out of reach so far: a release decision weighs 52.2 ps (slow_cold) and 23.4 ps
(fast_hot_lowv) of pre-driver skew against the 15 ps budget; the write eye at those
crossings was not simulated.
