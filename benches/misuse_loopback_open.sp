* misuse_loopback_open: link_loopback with LPBK held low while the checker runs
.param ui=3.125n rx_phase={rx_phase_320}
.include $ROOT/benches/link.inc

* loopback gates left open, so the receiver pins see only their termination
xlpbk_tie lpbk vdd_bench 0 sg13g2_tielo

* pad and ESD only on each link pin
cpad_txp txp 0 0.5p
cpad_txn txn 0 0.5p
cpad_rxp rxp 0 0.5p
cpad_rxn rxn 0 0.5p

.control
set num_threads=1
option method=gear reltol=1e-4
tran 20p 580n
set wr_singlescale
set wr_vecnames
wrdata misuse_loopback_open.txt v(txd) v(rxd) v(clk) v(clk_rx) v(rst_n) v(pass) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7)
.endc
.end
