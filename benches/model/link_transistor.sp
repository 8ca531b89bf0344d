* model comparison: transistor pair through the channel
.include @header@
.include @netlist@
.include @root@/benches/supply.inc
vsupply vdd_source 0 {vdd}
.include @pdk_root@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include @root@/ip/slvs_tx.sp
.include @root@/ip/slvs_rx.sp
.include @root@/ip/monlvs.sp

* DRV[1:0] tied by kit tie cells
.param drive=@drive@
.include @root@/benches/drive.inc

* PE[1:0] tied by kit tie cells
.param emphasis=@emphasis@
.include @root@/benches/emphasis.inc
.include @root@/benches/channel.sp

* PRBS7 on TXD through a kit buffer
vtxd txd_source 0 pwl(
@txd@)
xtxd_buffer txd txd_source vdd_bench 0 sg13g2_buf_2

* DUT in normal mode, its pins joined by the channel
xdut vdd 0 ibias txd drv0 drv1 pe0 pe1 lpbk txp txn rxp rxn rxd monlvs
xlpbk_tie lpbk vdd_bench 0 sg13g2_tielo
xchannel txp txn rxp rxn 0 channel

* RXD load, one flip-flop input and 20 fF
xff q clk rxd vdd_bench vdd_bench 0 sg13g2_dfrbpq_1
vclk clk 0 0
crxd rxd 0 20f

.save v(txd) v(rxd) v(rxp) v(rxn)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 20p @stop@
set wr_singlescale
set wr_vecnames
wrdata @waveforms@ v(txd) v(rxd) v(rxp) v(rxn)
.endc
.end
