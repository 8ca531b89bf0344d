* tx_dc: transmitter levels into pads and 100 ohm
.include $ROOT/benches/supply.inc
vsupply vdd_source 0 {vdd}
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/slvs_tx.sp

* DRV[1:0], the specification's 2 unless a run sets drv
.param drv=2 drive={drv}
.include $ROOT/benches/drive.inc

* PE[1:0], off unless a run sets pe
.param pe=0 emphasis={pe}
.include $ROOT/benches/emphasis.inc

* TXD through a kit buffer, high for 20 ns and then low
vtxd txd_source 0 pulse(0 {vdd} 0.5n 50p 50p 20n 80n)
xtxd_buffer txd txd_source vdd_bench 0 sg13g2_buf_4

* DUT
xbias vdd 0 ibias pbias pcas vref slvs_bias
xtx vdd 0 txd drv0 drv1 pe0 pe1 pbias pcas vref txp txn slvs_tx

* pads and bench load
cpad_p txp 0 0.5p
cpad_n txn 0 0.5p
rload txp txn 100

.control
set num_threads=1
option method=gear reltol=1e-4
tran 20p 41n
let vod_pn = v(txp)-v(txn)
let vod_np = v(txn)-v(txp)
let vcm = (v(txp)+v(txn))/2
meas tran vod_high avg vod_pn from=18n to=20n
meas tran vcm_high avg vcm from=18n to=20n
meas tran vod_low avg vod_np from=39n to=41n
meas tran vcm_low avg vcm from=39n to=41n
meas tran vref_v avg v(vref) from=39n to=41n
meas tran ngate_v avg v(xtx.ngate) from=39n to=41n
meas tran sink_drain_v avg v(xtx.xdriver.sink) from=39n to=41n
meas tran rep_sink_v avg v(xtx.xdriver.rep_sink) from=39n to=41n
meas tran vcms_v avg v(xtx.vcms) from=39n to=41n
meas tran pcas_v avg v(pcas) from=39n to=41n
meas tran top_v avg v(xtx.xdriver.top) from=39n to=41n
meas tran src_mid_v avg v(xtx.xdriver.src_a) from=39n to=41n
meas tran ibias_v avg v(ibias) from=39n to=41n
let vod1 = vod_high*1000
let vod2 = vod_low*1000
echo "vod_mv = $&vod1"
echo "vod_mv = $&vod2"
echo "vcm_v = $&vcm_high"
echo "vcm_v = $&vcm_low"
echo "vref_v = $&vref_v"
echo "ngate_v = $&ngate_v"
echo "sink_drain_v = $&sink_drain_v"
echo "replica_sink_drain_v = $&rep_sink_v"
echo "vcms_v = $&vcms_v"
echo "pcas_v = $&pcas_v"
echo "top_v = $&top_v"
echo "source_mid_v = $&src_mid_v"
echo "ibias_v = $&ibias_v"
.endc
.end
