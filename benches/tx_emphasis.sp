* tx_emphasis: transition boost at each PE setting into pads and 100 ohm
.include $ROOT/benches/supply.inc
vsupply vdd_source 0 {vdd}
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/slvs_tx.sp

* DRV[1:0], the specification's 2 unless a run sets drv
.param drv=2 drive={drv}
.include $ROOT/benches/drive.inc

* PE steps 0, 1, 2 and 3, one window each, through kit buffers
* Each step kicks PCAS, so the loop gets 2.2 us before TXD falls, stays low for 0.1 us and rises again.
.param window=2.5u settle=2.2u hold=0.1u
vpe0 pe0_source 0 pwl(0 0 {window} 0 {window+50p} {vdd} {2*window} {vdd} {2*window+50p} 0 {3*window} 0 {3*window+50p} {vdd})
vpe1 pe1_source 0 pwl(0 0 {2*window} 0 {2*window+50p} {vdd})
xpe0_buffer pe0 pe0_source vdd_bench 0 sg13g2_buf_1
xpe1_buffer pe1 pe1_source vdd_bench 0 sg13g2_buf_1
vtxd txd_source 0 pulse({vdd} 0 {settle} 50p 50p {hold} {window})
xtxd_buffer txd txd_source vdd_bench 0 sg13g2_buf_4

* DUT
xbias vdd 0 ibias pbias pcas vref slvs_bias
xtx vdd 0 txd drv0 drv1 pe0 pe1 pbias pcas vref txp txn slvs_tx

* pads and bench load
cpad_p txp 0 0.5p
cpad_n txn 0 0.5p
rload txp txn 100

* waveforms for the datasheet's curves, written only when a run sets waves=1
.param waves=0
.csparam waves={waves}

.save v(txd_source) v(txp) v(txn) v(xtx.xdriver.sink) v(xtx.xdriver.rep_sink) v(xtx.xdriver.btop)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 10u
let vod = v(txp) - v(txn)
let magnitude = abs(vod)
let vcm = (v(txp) + v(txn))/2
let btop = v(xtx.xdriver.btop)
let sink = 1000*v(xtx.xdriver.sink)
let replica_sink = 1000*v(xtx.xdriver.rep_sink)
let ok = 1

* Each edge is read from the pins' zero crossing after it. The settled level is the mean of
* |Vod| from 60 to 95 ns after the edge, and the boost is the excess of |Vod| over it.
* pe_width_ps is the time that the excess stays above half its peak, and pe_lag_ps runs from
* the zero crossing to the first time that the excess reaches half its peak.
let k = 0
while k < 4
  let second = 0
  foreach edge fall rise
    let edge_t = k*2.5u + 2.2u + second*0.1u
    let second = 1
    let level_from = edge_t + 60n
    let level_to = edge_t + 95n
    let boost_to = edge_t + 3n

    * static levels
    let settled = -1
    let common = -1
    let top = -1
    let drain = -1
    let replica_drain = -1
    meas tran settled avg magnitude from=$&level_from to=$&level_to
    meas tran common avg vcm from=$&level_from to=$&level_to
    meas tran top avg btop from=$&level_from to=$&level_to
    meas tran drain avg sink from=$&level_from to=$&level_to
    meas tran replica_drain avg replica_sink from=$&level_from to=$&level_to

    * main edge, boost peak and the peak's half height
    let zero_t = -1
    let peak = -1
    let top_peak = -1
    let common_peak = -1
    meas tran zero_t when vod=0 $edge=1 td=$&edge_t
    if zero_t lt edge_t
      echo "Error: no zero crossing after the $edge edge at PE $&k"
      let ok = 0
      let zero_t = edge_t
    end
    meas tran peak max magnitude from=$&zero_t to=$&boost_to
    meas tran top_peak max btop from=$&edge_t to=$&boost_to
    meas tran common_peak max vcm from=$&edge_t to=$&boost_to
    let half = settled + (peak - settled)/2
    let vod_mv = 1000*settled
    let boost_db = 20*log10(peak/settled)
    let top_v = top
    let top_peak_v = top_peak
    let common_peak_v = common_peak
    echo "pe $&k $edge: settled vod $&vod_mv mV, peak over settled $&boost_db dB, vcm $&common V, pulse vcm peak $&common_peak_v V, btop $&top_v V, pulse btop peak $&top_peak_v V, sink drains $&drain $&replica_drain mV"
    echo "vcm_pe_v = $&common"
    echo "vod_pe_mv = $&vod_mv"
    echo "sink_drain_pe_mv = $&drain"
    echo "sink_drain_pe_mv = $&replica_drain"
    if k > 0
      let rise_t = -1
      let fall_t = -1
      meas tran rise_t when magnitude=$&half rise=1 td=$&zero_t
      meas tran fall_t when magnitude=$&half fall=1 td=$&rise_t
      if rise_t lt zero_t or fall_t lt rise_t
        echo "Error: no half height of the boost after the $edge edge at PE $&k"
        let ok = 0
      else
        let width_ps = 1e12*(fall_t - rise_t)
        let lag_ps = 1e12*(rise_t - zero_t)
        echo "pe $&k $edge: boost width $&width_ps ps, lag $&lag_ps ps"
        echo "pe_width_ps = $&width_ps"
        if k <> 2
          echo "pe_lag_ps = $&lag_ps"
        else
          echo "lag_ps_pe2 = $&lag_ps"
        end
        if k eq 3
          echo "pe_boost_db = $&boost_db"
        else
          echo "boost_db_pe$&k = $&boost_db"
        end
      end
    end
  end
  let k = k + 1
end
if ok eq 0
  echo "Error: tx_emphasis measures failed"
end

* write the pins for the datasheet
if waves > 0
  set wr_singlescale
  set wr_vecnames
  wrdata tx_emphasis.txt v(txp) v(txn)
end
.endc
.end
