blams_pkg.sv
blams_sync.sv
blams_rstsync.sv
blams_rxfifo.sv
blams_burst.sv
blams_cdr.sv
blams_cal.sv
blams_threshold.sv
blams_prbs.sv
blams_align.sv
blams_ser16.sv
blams_regs.sv
blams_seq.sv
blams_top.sv
