* rxclk: the RX word-clock divider, one div2 chain from the data clock ckd.
*   ports: ckd rst ck400 ck400b ck200 ck200b ck100 ck100b vdd vss
* ck400 toggles at each ckd rising edge (+ d1), ck200 at each ck400 rising edge (+ d2),
* ck100 at each ck200 rising edge (+ d3); each complement comes one gate after its
* clock (about 25 ps at tt; the clocked-inverter latches of des1to8 need no particular
* order).  rst = 1 holds all three at 0; the first ckd rising edge
* after rst falls makes ck400, ck200 and ck100 rise together (cascaded).  Release rst
* away from a ckd rising edge (by >= 200 ps) for a deterministic phase.  Everything
* downstream (des1to8) counts WCK cycles from the ckd edge behind a ck100 edge.
* Loads (four des1to8; a 1:2 cell demux2 puts 2.4 um of latch clock gate on ck and
* 2.1 um on ckb, about 3.6 and 3.2 fF): ck400 / ck400b 4 cells (14 / 13 fF), ck200 /
* ck200b 8 cells (29 / 25 fF), ck100 / ck100b 16 cells (58 / 50 fF, ck100 also the
* logic's FIFO clock), plus the wires below; the div2 outputs (1/2 um) were sized for
* up to 60 fF.
.subckt rxclk ckd rst ck400 ck400b ck200 ck200b ck100 ck100b vdd vss
xd4 ckd rst ck400 ck400b vdd vss div2
xd2 ck400 rst ck200 ck200b vdd vss div2
xd1 ck200 rst ck100 ck100b vdd vss div2
* wire loads: each clock net runs across the four des1to8 cells, about 100 um of
* Metal2 (15 fF at 0.15 fF/um)
cw_ck400 ck400 vss 15f
cw_ck400b ck400b vss 15f
cw_ck200 ck200 vss 15f
cw_ck200b ck200b vss 15f
cw_ck100 ck100 vss 15f
cw_ck100b ck100b vss 15f
.ends rxclk
