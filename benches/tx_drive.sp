* tx_drive: transmitter levels at each DRV setting into pads and 100 ohm
.include $ROOT/benches/supply.inc
vsupply vdd_source 0 {vdd}
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/slvs_tx.sp

* DRV steps 0, 1, 2 and 3, one window each, through kit buffers
* Each window gives the replica loop 2 us to settle, then holds TXD high and low for 0.25 us.
.param window=2.5u settle=2.2u
vdrv0 drv0_source 0 pwl(0 0 {window} 0 {window+50p} {vdd} {2*window} {vdd} {2*window+50p} 0 {3*window} 0 {3*window+50p} {vdd})
vdrv1 drv1_source 0 pwl(0 0 {2*window} 0 {2*window+50p} {vdd})
xdrv0_buffer drv0 drv0_source vdd_bench 0 sg13g2_buf_1
xdrv1_buffer drv1 drv1_source vdd_bench 0 sg13g2_buf_1
vtxd txd_source 0 pulse({vdd} 0 {settle} 50p 50p {window-settle} {window})
xtxd_buffer txd txd_source vdd_bench 0 sg13g2_buf_4

* PE[1:0], off unless a run sets pe
.param pe=0 emphasis={pe}
.include $ROOT/benches/emphasis.inc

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
tran 1n 10u
let vod = 1000*(v(txp)-v(txn))
let vcm = (v(txp)+v(txn))/2
let sink = 1000*v(xtx.xdriver.sink)
let replica_sink = 1000*v(xtx.xdriver.rep_sink)
let supply = -1000*i(vsupply)

* levels over the last 50 ns of each half window, a vector entry for each setting
let vod_high = vector(4)
let vod_low = vector(4)
let vcm_high = vector(4)
let vcm_low = vector(4)
let sink_high = vector(4)
let replica_high = vector(4)
let supply_high = vector(4)
let k = 0
while k < 4
  let high_from = k*2.5u + 2.15u
  let high_to = k*2.5u + 2.2u
  let low_from = k*2.5u + 2.44u
  let low_to = k*2.5u + 2.49u
  meas tran level avg vod from=$&high_from to=$&high_to
  let vod_high[k] = level
  unlet level
  meas tran level avg vod from=$&low_from to=$&low_to
  let vod_low[k] = -level
  unlet level
  meas tran level avg vcm from=$&high_from to=$&high_to
  let vcm_high[k] = level
  unlet level
  meas tran level avg vcm from=$&low_from to=$&low_to
  let vcm_low[k] = level
  unlet level
  meas tran level avg sink from=$&high_from to=$&high_to
  let sink_high[k] = level
  unlet level
  meas tran level avg replica_sink from=$&high_from to=$&high_to
  let replica_high[k] = level
  unlet level
  meas tran level avg supply from=$&high_from to=$&high_to
  let supply_high[k] = level
  unlet level
  let k = k + 1
end

* each setting against its nominal (2 + DRV) x 50 mV, and against DRV 2
let k = 0
while k < 4
  let nominal = (2 + k)*50
  let error_high = 100*(vod_high[k]/nominal - 1)
  let error_low = 100*(vod_low[k]/nominal - 1)
  let ratio_high = 100*(vod_high[k]/vod_high[2]/((2 + k)/4) - 1)
  let ratio_low = 100*(vod_low[k]/vod_low[2]/((2 + k)/4) - 1)
  let vh = vod_high[k]
  let vl = vod_low[k]
  let ch = vcm_high[k]
  let cl = vcm_low[k]
  let sh = sink_high[k]
  let rh = replica_high[k]
  let ih = supply_high[k]
  echo "drv $&k: vod $&vh $&vl mV, vcm $&ch $&cl V, sink drains $&sh $&rh mV, supply $&ih mA"
  echo "vod_mv_drv$&k = $&vh"
  echo "vod_mv_drv$&k = $&vl"
  echo "vcm_v_drv$&k = $&ch"
  echo "vcm_v_drv$&k = $&cl"
  echo "supply_ma_drv$&k = $&ih"
  if k <> 2
    echo "vod_drv_error_pct = $&error_high"
    echo "vod_drv_error_pct = $&error_low"
    echo "vod_ratio_error_pct = $&ratio_high"
    echo "vod_ratio_error_pct = $&ratio_low"
  end
  echo "vcm_drv_v = $&ch"
  echo "vcm_drv_v = $&cl"
  echo "sink_drain_drv_mv = $&sh"
  echo "sink_drain_drv_mv = $&rh"
  let k = k + 1
end
.endc
.end
