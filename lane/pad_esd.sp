* pad_esd: DQ bond pad with the kit's 2 kV ESD diode pair.
* Ports: pad (to the bond wire, the termination, the driver and the samplers),
* vddq (driver supply: the up-diode's VDD), vss.
* The kit's bondpad model is empty, so the pad metal is a wire-load estimate:
* a 60 um x 60 um pad of TopMetal2 stacked on TopMetal1; the lower plate (TopMetal1)
* sets the capacitance to substrate.  The kit's Magic extraction table gives
* TopMetal1 over substrate 5.649 aF/um^2 and 37.383 aF/um of edge:
* 3600 um^2 x 5.649 aF = 20.3 fF, plus 240 um x 37.4 aF = 9.0 fF; 29 fF, and
* 10 um of 10 um wide TopMetal1 strap to the diodes (about 1 fF): 30 fF in all.
* The two diodes add about 26 fF each at the read mid-level (kit model, cj0 about
* 31 and 33 fF at 0 V); pad metal + ESD about 82 fF against the plan's 90 fF.
.subckt pad_esd pad vddq vss
* pad to vddq: clamps positive strikes into the driver supply (kit 2 kV cell, fixed size)
xd1 vddq pad vss diodevdd_2kv
* pad to vss: clamps negative strikes (kit 2 kV cell, fixed size)
xd2 vddq pad vss diodevss_2kv
* pad metal 60 x 60 um TopMetal2 on TopMetal1 plus its strap (estimate above)
cw_pad pad vss 30f
.ends pad_esd
