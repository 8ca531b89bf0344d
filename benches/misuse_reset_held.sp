* misuse_reset_held: link_channel with RST_N held low past the end of the run
.param ui=3.125n rx_phase=2.88n
.include $ROOT/benches/channel.sp

* bench from link.inc, with the release of RST_N moved to 1 us
.include $ROOT/benches/supply.inc
vsupply vdd_source 0 {vdd}
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/slvs_tx.sp
.include $ROOT/ip/slvs_rx.sp
.include $ROOT/ip/monlvs.sp

* DRV[1:0], the specification's 2 unless a run sets drv
.param drv=2 drive={drv}
.include $ROOT/benches/drive.inc

* PE[1:0], off unless a run sets pe
.param pe=0 emphasis={pe}
.include $ROOT/benches/emphasis.inc
.include $ROOT/benches/bist.inc

* PRBS7 generator and checker by co-simulation, never released
xbist txd rxd clk clk_rx rst_n pass err0 err1 err2 err3 err4 err5 err6 err7 vdd_logic bist_harness
+ ui={ui} rx_phase={rx_phase} reset_release=1u

* DUT, its supply current through a 0 V meter
vmeter vdd vdd_dut 0
xdut vdd_dut 0 ibias txd drv0 drv1 pe0 pe1 lpbk txp txn rxp rxn rxd monlvs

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
wrdata misuse_reset_held.txt v(txd) v(rxd) v(clk) v(clk_rx) v(rst_n) v(pass) v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7) v(rxp) v(rxn) v(txp) v(txn) pwr
.endc
.end
