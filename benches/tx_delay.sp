* tx_delay: TXD to pin delay of the transmitter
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

* TXD through a kit buffer: low for 10 ns, then 11010010 at 320 Mb/s, repeated
.param ui=3.125n edge=50p start=10n
vtxd txd_source 0 pwl(0 0 {edge} {vdd} {2*ui} {vdd} {2*ui+edge} 0 {3*ui} 0 {3*ui+edge} {vdd}
+ {4*ui} {vdd} {4*ui+edge} 0 {6*ui} 0 {6*ui+edge} {vdd} {7*ui} {vdd} {7*ui+edge} 0 {8*ui} 0) r=0 td={start}
xtxd_buffer txd txd_source vdd_bench 0 sg13g2_buf_4

* DUT
xbias vdd 0 ibias pbias pcas vref slvs_bias
xtx vdd 0 txd drv0 drv1 pe0 pe1 pbias pcas vref txp txn slvs_tx

* pads and bench load
cpad_p txp 0 0.5p
cpad_n txn 0 0.5p
rload txp txn 100

.save v(txd) v(txp) v(txn) v(xtx.dp) v(xtx.dn) v(vdd) v(vdd_source)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 10p 86n
let vod = v(txp) - v(txn)
let gates = v(xtx.dp) - v(xtx.dn)
let half = 0.5 * v(vdd_source)[0]
let ok = 1

* sums and extremes over the nine edges of each direction
let sum_rise = 0
let sum_fall = 0
let worst = 0
let gate_worst = 0
let cross_low = 1
let dp_sum = 0
let dn_sum = 0
let rising = 1

* Time each TXD edge to the pins' zero crossing, to the crossing of DP and DN, and to DP and DN at half VDD.
* Every measure starts from -1, because a failed one keeps its last value.
foreach edge rise fall
  foreach k 1 2 3 4 5 6 7 8 9
    let txd_t = -1
    let pin_t = -1
    let gate_t = -1
    let gate_v = -1
    let vdd_v = -1
    let dp_t = -1
    let dn_t = -1
    meas tran txd_t when v(txd)=$&half $edge=$k
    if txd_t lt 0
      echo "Error: TXD $edge edge $k not found"
      let ok = 0
      let txd_t = 0
    end
    meas tran pin_t when vod=0 $edge=1 td=$&txd_t
    meas tran gate_t when gates=0 $edge=1 td=$&txd_t
    meas tran dp_t when v(xtx.dp)=$&half cross=1 td=$&txd_t
    meas tran dn_t when v(xtx.dn)=$&half cross=1 td=$&txd_t
    if pin_t lt txd_t or gate_t lt txd_t or dp_t lt txd_t or dn_t lt txd_t
      echo "Error: no pin or gate crossing after TXD $edge edge $k"
      let ok = 0
      let gate_t = txd_t
    end

    * read the crossing level against the supply at the DUT's pins
    meas tran gate_v find v(xtx.dp) at=$&gate_t
    meas tran vdd_v find v(vdd) at=$&gate_t
    if gate_v lt 0 or vdd_v le 0
      echo "Error: no gate level at TXD $edge edge $k"
      let ok = 0
      let vdd_v = 1
    end

    * keep the sums and the worst edge
    let delay = pin_t - txd_t
    if delay gt 1n
      echo "Error: pins crossed more than 1 ns after TXD $edge edge $k"
      let ok = 0
    end
    if rising eq 1
      let sum_rise = sum_rise + delay
    else
      let sum_fall = sum_fall + delay
    end
    if delay gt worst
      let worst = delay
    end
    if gate_t - txd_t gt gate_worst
      let gate_worst = gate_t - txd_t
    end
    if gate_v / vdd_v lt cross_low
      let cross_low = gate_v / vdd_v
    end
    let dp_sum = dp_sum + dp_t - txd_t
    let dn_sum = dn_sum + dn_t - txd_t
  end

  * TXD rising moves DP up and DN down, TXD falling the other way
  if rising eq 1
    let dp_rise = dp_sum / 9
    let dn_fall = dn_sum / 9
  else
    let dp_fall = dp_sum / 9
    let dn_rise = dn_sum / 9
  end
  let dp_sum = 0
  let dn_sum = 0
  let rising = 0
end

* compare the chains edge for edge, DP rising with DN rising
let chain_skew = max(abs(dp_rise - dn_rise), abs(dp_fall - dn_fall))

* report the worst edge, the skew and the predriver's own figures
if ok eq 1
  let delay_ps = worst * 1e12
  let skew_ps = (sum_rise - sum_fall) / 9 * 1e12
  let rise_ps = sum_rise / 9 * 1e12
  let fall_ps = sum_fall / 9 * 1e12
  let gate_ps = gate_worst * 1e12
  let chain_skew_ps = chain_skew * 1e12
  let dp_rise_ps = dp_rise * 1e12
  let dn_rise_ps = dn_rise * 1e12
  let dp_fall_ps = dp_fall * 1e12
  let dn_fall_ps = dn_fall * 1e12
  echo "tx_delay_ps = $&delay_ps"
  echo "tx_delay_skew_ps = $&skew_ps"
  echo "tx_delay_rise_ps = $&rise_ps"
  echo "tx_delay_fall_ps = $&fall_ps"
  echo "predriver_delay_ps = $&gate_ps"
  echo "dp_dn_crossing_vdd = $&cross_low"
  echo "dp_dn_skew_ps = $&chain_skew_ps"
  echo "dp_rise_ps = $&dp_rise_ps"
  echo "dn_rise_ps = $&dn_rise_ps"
  echo "dp_fall_ps = $&dp_fall_ps"
  echo "dn_fall_ps = $&dn_fall_ps"
end
.endc
.end
