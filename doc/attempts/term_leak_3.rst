Termination off-leakage, attempt 3: a series pair with the well on the midpoint
================================================================================

Row as in attempt 1.  Pad bench, schematic, 2026-12-20 (doc/failures.rst item 92).

Tried: two 720 / 0.13 um PMOS in series, the pad-side device's n-well tied to the midpoint.

Figures: 5.26 uA at fast_hot_lowv.  Device-level bounds: both wells at VDDQ, 2.15 / 5.59 uA
(pad at 0.45 / 1.2 V); the gate held at the pad's 1.2 V, which no supply of the block gives,
1.45 uA; a thick-oxide sg13_hv_pmos of 2000 / 0.4 um scaled to 5.9 ohm, about 1.1 uA.  The
switch's share of the 60 ohm cannot grow (52.0 ohm at fast, 67.0 at slow, against 51 to
69).  Not adopted.

Out of reach with a thin-oxide switch within the budgets: best 5.26 uA against 1 uA; a
release decision weighs that figure, or the bench's point of the pad 60 mV over VDDQ.
