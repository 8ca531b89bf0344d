* tx_psrr_sweep: supply rejection of the differential amplitude from 1 MHz to 1 GHz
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

* TXD level through a kit buffer
vtxd txd_level 0 {vdd}
xtxd_buffer txd txd_level vdd_bench 0 sg13g2_buf_4

* DUT
xbias vdd 0 ibias pbias pcas vref slvs_bias
xtx vdd 0 txd drv0 drv1 pe0 pe1 pbias pcas vref txp txn slvs_tx

* pads and bench load
cpad_p txp 0 0.5p
cpad_n txn 0 0.5p
rload txp txn 100

.control
set num_threads=1
option reltol=1e-4
alter vsupply acmag=1
ac dec 20 1meg 1g

* refer the ripple to the pins, as tx_psrr does
let psrr = -db(mag(v(txp)-v(txn))/mag(v(vdd)))
meas ac psrr_10mhz_db find psrr at=10meg
meas ac psrr_min_db min psrr
echo "psrr_10mhz_db = $&psrr_10mhz_db"
echo "psrr_min_db = $&psrr_min_db"
set wr_singlescale
set wr_vecnames
wrdata tx_psrr_sweep.txt psrr
.endc
.end
