* link_long_640: PRBS7 through the long channel at 640 Mb/s
.param ui=1.5625n rx_phase={rx_phase_640_long}
.include $ROOT/benches/link.inc
.include $ROOT/benches/channel_long.sp

* PE[1:0] at the default, the datasheet's recommended setting
.param pe=0

* normal mode
xlpbk_tie lpbk vdd_bench 0 sg13g2_tielo

* long channel from the transmitter pins back to the receiver pins
xchannel txp txn rxp rxn 0 channel_long

.control
set num_threads=1
option method=gear reltol=1e-4
tran 10p 300n
let pwr = v(vdd_dut)*i(vmeter)
set wr_singlescale
set wr_vecnames
wrdata link_long_640.txt v(txd) v(rxd) v(clk) v(clk_rx) v(rst_n) v(pass) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7) v(rxp) v(rxn) pwr
.endc
.end
