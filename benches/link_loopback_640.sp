* link_loopback_640: PRBS7 through the on-die loopback gates at 640 Mb/s
.param ui=1.5625n rx_phase={rx_phase_640_loopback}
.include $ROOT/benches/link.inc

* loopback mode, link pins off the probe card
xlpbk_tie lpbk vdd_bench 0 sg13g2_tiehi

* pad and ESD only on each link pin
cpad_txp txp 0 0.5p
cpad_txn txn 0 0.5p
cpad_rxp rxp 0 0.5p
cpad_rxn rxn 0 0.5p

.control
set num_threads=1
option method=gear reltol=1e-4
tran 10p 300n
set wr_singlescale
set wr_vecnames
wrdata link_loopback_640.txt v(txd) v(rxd) v(clk) v(clk_rx) v(rst_n) v(pass) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7)
.endc
.end
