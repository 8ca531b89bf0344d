* tx_psrr: supply ripple in the differential amplitude at 10 MHz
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

* ripple on the SoC supply, referred to the pin below
alter vsupply acmag=1

* TXD high, then low
let polarity = 0
while polarity < 2
  ac lin 1 10meg 10meg
  let ripple = mag(v(vdd))
  let vod_ripple = mag(v(txp)-v(txn))/ripple
  let psrr = -db(vod_ripple)
  let gate_lag = 1000*mag(v(vdd)-v(pbias))/ripple
  let bridge_current = 1e6*vod_ripple/100
  echo "psrr_db = $&psrr"
  echo "pbias_lag_mv_per_v = $&gate_lag"
  echo "bridge_current_ua_per_v = $&bridge_current"
  alter vtxd dc=0
  let polarity = polarity + 1
end
.endc
.end
