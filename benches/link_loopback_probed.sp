* link_loopback_probed: loopback at 320 Mb/s with a tester line on each link pin
.param ui=3.125n rx_phase={rx_phase_320}
.include $ROOT/benches/link.inc
.include $ROOT/benches/channel.sp

* loopback mode, link pins left on the probe card
xlpbk_tie lpbk vdd_bench 0 sg13g2_tiehi

* pad and ESD on each link pin
cpad_txp txp 0 0.5p
cpad_txn txn 0 0.5p
cpad_rxp rxp 0 0.5p
cpad_rxn rxn 0 0.5p

* tester line on each link pin
xprobe_txp txp 0 tester_line
xprobe_txn txn 0 tester_line
xprobe_rxp rxp 0 tester_line
xprobe_rxn rxn 0 tester_line

* 50 ohm line of 1 ns, open at the tester's end
.subckt tester_line PIN VSS
x1 PIN t1 VSS channel_section
x2 t1 t2 VSS channel_section
x3 t2 t3 VSS channel_section
x4 t3 t4 VSS channel_section
x5 t4 t5 VSS channel_section
x6 t5 t6 VSS channel_section
x7 t6 t7 VSS channel_section
x8 t7 t8 VSS channel_section
x9 t8 t9 VSS channel_section
x10 t9 open VSS channel_section
.ends

.control
set num_threads=1
option method=gear reltol=1e-4
tran 20p 580n
set wr_singlescale
set wr_vecnames
wrdata link_loopback_probed.txt v(txd) v(rxd) v(clk) v(clk_rx) v(rst_n) v(pass) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7) v(rxp) v(rxn) v(txp) v(txn)
.endc
.end
