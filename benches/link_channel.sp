* link_channel: PRBS7 through the channel into the own receiver at 320 Mb/s
.param ui=3.125n rx_phase={rx_phase_320}
.include $ROOT/benches/link.inc
.include $ROOT/benches/channel.sp

* normal mode
xlpbk_tie lpbk vdd_bench 0 sg13g2_tielo

* channel from the transmitter pins back to the receiver pins
xchannel txp txn rxp rxn 0 channel

.control
set num_threads=1
option method=gear reltol=1e-4
tran 20p 580n
let pwr = v(vdd_dut)*i(vmeter)
set wr_singlescale
set wr_vecnames
wrdata link_channel.txt v(txd) v(rxd) v(clk) v(clk_rx) v(rst_n) v(pass) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7) v(rxp) v(rxn) v(txp) v(txn) pwr
.endc
.end
