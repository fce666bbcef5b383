Termination off-leakage, attempt 2: a longer, wider switch
==========================================================

Row as in attempt 1.  Pad bench, schematic, 2026-12-20 (doc/failures.rst item 91).

Tried: the switch at 0.25 um and 720 um (5.9 ohm at tt kept), its gate inverter doubled.

Figures: 5.32 uA at fast_hot_lowv, 0.48 uA at slow; pad capacitance 470.9 to 492.0 fF,
termination 52.2 to 66.6 ohm, write edges 6 to 15 ps slower.  Cause: with the pad over
VDDQ the switch conducts backwards, its pad end the source with 60 mV of gate drive; length
helps only at 0.45 V (2.73 to 1.47 uA, device-level run).  Not adopted.
