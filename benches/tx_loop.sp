* tx_loop: replica common-mode loop gain and phase margin
.include $ROOT/benches/supply.inc
vsupply vdd_source 0 {vdd}
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* TXD held high through a kit buffer
xtxd_buffer txd vdd_bench vdd_bench 0 sg13g2_buf_4
.param drv=2 drive={drv}
.include $ROOT/benches/drive.inc

* PE[1:0], off unless a run sets pe
.param pe=0 emphasis={pe}
.include $ROOT/benches/emphasis.inc

* transmitter leaves, loop broken at NGATE
xbias vdd 0 ibias pbias pcas vref slvs_bias
xpredriver vdd 0 txd dp dn slvs_tx_predriver
xdriver vdd 0 pbias pcas dp dn drv0 drv1 ngate_sinks vcms txp txn slvs_tx_driver
xota vdd 0 pbias vcms vref ngate_ota slvs_cmfb_ota

* The inductor closes the loop at DC only, and the 1 F injects the test signal on the sink side.
lbreak ngate_ota ngate_sinks 1g
cinject ngate_sinks inject 1
vinject inject 0 dc 0 ac 1

* Copies of both sinks load the OTA side as the real gates do, so the dominant pole stays where it is.
xdummy_sink 0 ngate_ota 0 0 sg13_lv_nmos w=1200u l=0.3u ng=240 as=230p ad=228p ps=1296u pd=1291u
xdummy_rep_sink 0 ngate_ota 0 0 sg13_lv_nmos w=120u l=0.3u ng=24 as=23.8p ad=22.8p ps=135u pd=129u

* pads and bench load
cpad_p txp 0 0.5p
cpad_n txn 0 0.5p
rload txp txn 100

.control
set num_threads=1
option reltol=1e-4
ac dec 40 1k 10g
let loop = -v(ngate_ota)/v(ngate_sinks)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let gain_low = loop_db[0]
let ota_db = db(v(ngate_ota)/v(vcms))
let rep_db = db(v(vcms)/v(ngate_sinks))
let ota_low = ota_db[0]
let rep_low = rep_db[0]
echo "ota_gain_db = $&ota_low"
echo "replica_gain_db = $&rep_low"
echo "loop_gain_db = $&gain_low"
set wr_singlescale
set wr_vecnames
wrdata tx_loop.txt loop_db loop_phase

* measure the margin only where the gain crosses 0 dB
let gain_high = vecmin(loop_db)
if gain_low > 0
  if gain_high < 0
    meas ac unity_hz when loop_db=0 fall=1
    meas ac phase_unity find loop_phase at=unity_hz
    let margin = 180 + phase_unity
    let unity_mhz = unity_hz/1e6
    echo "unity_gain_mhz = $&unity_mhz"
    echo "phase_margin_deg = $&margin"
  else
    echo "no 0 dB crossing below 10 GHz, no phase margin"
  end
else
  echo "loop gain below 0 dB at 1 kHz, no phase margin"
end
.endc
.end
