* link_640: PRBS7 through the channel at 640 Mb/s
.param ui=1.5625n rx_phase={rx_phase_640}
.include $ROOT/benches/link.inc
.include $ROOT/benches/channel.sp

* normal mode
xlpbk_tie lpbk vdd_bench 0 sg13g2_tielo

* channel from the transmitter pins back to the receiver pins
xchannel txp txn rxp rxn 0 channel

.control
set num_threads=1
option method=gear reltol=1e-4
tran 10p 300n
set wr_singlescale
set wr_vecnames
wrdata link_640.txt v(txd) v(rxd) v(clk) v(clk_rx) v(rst_n) v(pass) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7)
.endc
.end
