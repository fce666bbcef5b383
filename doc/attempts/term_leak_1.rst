Termination off-leakage, attempt 1: the design as built
=======================================================

Row: pad.term_off_leak_ua <= 1 uA (the plan's budget), project row term_leak_hot_lowv (ff
devices, bcs passives, 1.14 V, 125 C).  Pad bench, schematic, 2026-12-20
(doc/notes/crossed.rst item 7).

Design: a 360 um PMOS switch in series with the rppd legs, its share of the 60 ohm about
6 ohm; the pad node at 467 to 490 fF of its 500 fF budget.

Figures: 5.72 uA at fast_hot_lowv, with the pad at VDDQ + 60 mV (1.20 V), the bench's
worst point (2.73 uA with the pad at 0.45 V).  Kept: the adopted design.
