* model parameters: transmitter levels at one DRV setting
.include @header@
.include @netlist@
.include @root@/benches/supply.inc
vsupply vdd_source 0 {vdd}
.include @pdk_root@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include @root@/ip/slvs_tx.sp

* DRV[1:0] tied by kit tie cells
.param drive=@drive@
.include @root@/benches/drive.inc

* PE[1:0] tied by kit tie cells
.param emphasis=@emphasis@
.include @root@/benches/emphasis.inc

* TXD through a kit buffer, high and then low
vtxd txd_source 0 pwl(0 0 0.5n 0 0.55n {vdd} @high_end@ {vdd} @fall_end@ 0)
xtxd_buffer txd txd_source vdd_bench 0 sg13g2_buf_2

* DUT, with the off loopback gates on its pins as in monlvs
xbias vdd 0 ibias pbias pcas vref slvs_bias
xtx vdd 0 txd drv0 drv1 pe0 pe1 pbias pcas vref txp txn slvs_tx
xloopback vdd 0 lpbk txp txn far_p far_n slvs_loopback
xlpbk_tie lpbk vdd_bench 0 sg13g2_tielo
vfar_p far_p 0 0.2
vfar_n far_n 0 0.2

* pads and a 100 ohm load
cpad_p txp 0 0.5p
cpad_n txn 0 0.5p
rload txp txn 100

.save v(txd) v(txp) v(txn)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 10p @stop@
set wr_singlescale
set wr_vecnames
wrdata @waveforms@ v(txd) v(txp) v(txn)
.endc
.end
