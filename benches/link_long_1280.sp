* link_long_1280: two links through the long channel at 1.28 Gb/s, at PE 0 and at the recommended PE

* CLK_RX phase after CLK at 1.28 Gb/s through the long channel, one setting for both links
* At PE 0 and tt, RXD crossed from 0.49 ns after CLK round to 0.32 ns after the next edge, so
* 0.40 ns keeps about 0.08 ns from the crossings on both sides.
.param ui=0.78125n rx_phase=0.40n

* PE[1:0] of the boosted link at the default, the datasheet's recommended setting
.param pe=3 emphasis={pe}

* DRV[1:0] of both links, the specification's 2 unless a run sets drv
.param drv=2 drive={drv}

* bench-side supply of the mode ties
vbench vdd_bench 0 {vdd}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/slvs_tx.sp
.include $ROOT/ip/slvs_rx.sp
.include $ROOT/ip/monlvs.sp
.include $ROOT/benches/channel_long.sp
.include $ROOT/benches/drive.inc
.include $ROOT/benches/emphasis.inc
.include $ROOT/benches/bist_pair.inc

* One link with its own SoC supply and IBIAS, so that neither DUT's current reaches the other's
* supply, in normal mode with the long channel from its transmitter pins back to its receiver.
.subckt long_link txd rxd rxp rxn drv0 drv1 pe0 pe1
vsupply vdd_source 0 {vdd}
.include $ROOT/benches/supply.inc
xdut vdd 0 ibias txd drv0 drv1 pe0 pe1 lpbk txp txn rxp rxn rxd monlvs
xlpbk_tie lpbk vdd_bench 0 sg13g2_tielo
xchannel txp txn rxp rxn 0 channel_long
.ends

* PE[1:0] of the plain link tied off
xplain_pe0_tie plain_pe0 vdd_bench 0 sg13g2_tielo
xplain_pe1_tie plain_pe1 vdd_bench 0 sg13g2_tielo

* links at PE 0 and at pe
xplain plain_txd plain_rxd plain_rxp plain_rxn drv0 drv1 plain_pe0 plain_pe1 long_link
xboosted boosted_txd boosted_rxd boosted_rxp boosted_rxn drv0 drv1 pe0 pe1 long_link

* PRBS7 generators and checkers of both links by co-simulation
xbist plain_txd plain_rxd plain_pass plain_err0 plain_err1 plain_err2 plain_err3 plain_err4
+ plain_err5 plain_err6 plain_err7
+ boosted_txd boosted_rxd boosted_pass boosted_err0 boosted_err1 boosted_err2 boosted_err3
+ boosted_err4 boosted_err5 boosted_err6 boosted_err7
+ clk clk_rx rst_n vdd_logic bist_pair_harness ui={ui} rx_phase={rx_phase}

.control
set num_threads=1
option method=gear reltol=1e-4
tran 10p 160n
set wr_singlescale
set wr_vecnames
wrdata link_long_1280.txt v(clk) v(clk_rx) v(rst_n)
+ v(plain_txd) v(plain_rxd) v(plain_pass) v(plain_err0) v(plain_err1) v(plain_err2) v(plain_err3)
+ v(plain_err4) v(plain_err5) v(plain_err6) v(plain_err7) v(plain_rxp) v(plain_rxn)
+ v(boosted_txd) v(boosted_rxd) v(boosted_pass) v(boosted_err0) v(boosted_err1) v(boosted_err2)
+ v(boosted_err3) v(boosted_err4) v(boosted_err5) v(boosted_err6) v(boosted_err7)
+ v(boosted_rxp) v(boosted_rxn)
.endc
.end
