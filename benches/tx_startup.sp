* tx_startup: replica loop start-up from a supply ramp
.include $ROOT/benches/supply.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/slvs_tx.sp

* DRV[1:0], the specification's 2 unless a run sets drv
.param drv=2 drive={drv}
.include $ROOT/benches/drive.inc

* PE[1:0], off unless a run sets pe
.param pe=0 emphasis={pe}
.include $ROOT/benches/emphasis.inc

* supply ramp from zero in 1 us, IBIAS already on
vsupply vdd_source 0 pwl(0 0 1u {vdd})

* TXD high, its buffer on the ramped supply
xtxd_buffer txd vdd vdd 0 sg13g2_buf_4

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
tran 1n 4u
let vod = v(txp)-v(txn)
let vcm = (v(txp)+v(txn))/2
meas tran vcm_end avg vcm from=3.9u to=4u
meas tran vod_end avg vod from=3.9u to=4u
meas tran vcm_mid find vcm at=2u
let vod_mv = vod_end*1000
echo "vcm_v = $&vcm_end"
echo "vod_mv = $&vod_mv"
echo "vcm_2us_v = $&vcm_mid"
.endc
.end
