* rx_tran: receiver delays through the channel at 320 Mb/s

.include $ROOT/benches/supply.inc
vsupply vdd_source 0 {vdd}

* bias block
xbias vdd 0 ibias pbias pcas vref slvs_bias

* transmitter, 2 mA steered with 150 ps edges (20 to 80 percent), 0.2 V common mode
itx near_n near_p pwl(
+ 0.0000n 0.002 9.8750n 0.002 10.1250n -0.002 28.6250n -0.002 28.8750n 0.002
+ 31.7500n 0.002 32.0000n -0.002 47.3750n -0.002 47.6250n 0.002 53.6250n 0.002
+ 53.8750n -0.002 66.1250n -0.002 66.3750n 0.002 69.2500n 0.002
+ 69.5000n -0.002 72.3750n -0.002 72.6250n 0.002 75.5000n 0.002
+ 75.7500n -0.002 84.8750n -0.002 85.1250n 0.002 97.3750n 0.002
+ 97.6250n -0.002 103.6250n -0.002 103.8750n 0.002 106.7500n 0.002
+ 107.0000n -0.002 116.1250n -0.002 116.3750n 0.002 119.2500n 0.002
+ 119.5000n -0.002 122.3750n -0.002 122.6250n 0.002 128.6250n 0.002
+ 128.8750n -0.002 134.8750n -0.002 135.1250n 0.002 144.2500n 0.002
+ 144.5000n -0.002 147.3750n -0.002 147.6250n 0.002 150.5000n 0.002
+ 150.7500n -0.002 153.6250n -0.002 153.8750n 0.002 156.7500n 0.002
+ 157.0000n -0.002)
vcm cm 0 0.2
rcmp near_p cm 10k
rcmn near_n cm 10k

* copy of the bit edges for the timing reference
vstim stim 0 pwl(
+ 0.0000n 1 9.8750n 1 10.1250n -1 28.6250n -1 28.8750n 1 31.7500n 1
+ 32.0000n -1 47.3750n -1 47.6250n 1 53.6250n 1 53.8750n -1 66.1250n -1
+ 66.3750n 1 69.2500n 1 69.5000n -1 72.3750n -1 72.6250n 1 75.5000n 1
+ 75.7500n -1 84.8750n -1 85.1250n 1 97.3750n 1 97.6250n -1 103.6250n -1
+ 103.8750n 1 106.7500n 1 107.0000n -1 116.1250n -1 116.3750n 1 119.2500n 1
+ 119.5000n -1 122.3750n -1 122.6250n 1 128.6250n 1 128.8750n -1 134.8750n -1
+ 135.1250n 1 144.2500n 1 144.5000n -1 147.3750n -1 147.6250n 1 150.5000n 1
+ 150.7500n -1 153.6250n -1 153.8750n 1 156.7500n 1 157.0000n -1)
rstim stim 0 1k

.include $ROOT/benches/channel.sp
xch near_p near_n rxp rxn 0 channel

.include $ROOT/ip/slvs_rx.sp
xdut vdd 0 pbias rxp rxn rxd slvs_rx_metered

* receiver as slvs_rx, with a meter on the comparator's supply
.subckt slvs_rx_metered VDD VSS PBIAS RXP RXN RXD
xterm RXP RXN VSS slvs_rx_term
vcomp VDD vdd_comp 0
xcomp vdd_comp VSS PBIAS RXP RXN out slvs_rx_comp
xbuf VDD VSS out RXD slvs_rx_buffer
.ends

* next stage, one flip-flop input and 20 fF of wiring
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
xff q clk rxd vdd vdd 0 sg13g2_dfrbpq_1
vclk clk 0 0
cload rxd 0 20f

.save v(rxp) v(rxn) v(rxd) v(stim) v(vdd_source) i(v.xdut.vcomp)

.control
set num_threads=1
tran 5p 162n
meas tran comp_current avg i(v.xdut.vcomp) from=10n to=160n

* measure each edge from the pins and from the bench stimulus
let vin = v(rxp) - v(rxn)
let half = 0.5 * v(vdd_source)[0]
let ui = 3.125e-9
let sum_rise = 0
let sum_fall = 0
let max_rise = 0
let max_fall = 0
let lag_min = 1
let lag_max = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11
  meas tran pin_t when vin=0 rise=$k
  meas tran out_t when v(rxd)=$&half rise=$k
  meas tran stim_t when v(stim)=0 rise=$k
  let delay = out_t - pin_t
  let lag = out_t - stim_t
  let sum_rise = sum_rise + delay
  if delay gt max_rise
    let max_rise = delay
  end
  if lag lt lag_min
    let lag_min = lag
  end
  if lag gt lag_max
    let lag_max = lag
  end
end
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran pin_t when vin=0 fall=$k
  meas tran out_t when v(rxd)=$&half fall=$k
  meas tran stim_t when v(stim)=0 fall=$k
  let delay = out_t - pin_t
  let lag = out_t - stim_t
  let sum_fall = sum_fall + delay
  if delay gt max_fall
    let max_fall = delay
  end
  if lag lt lag_min
    let lag_min = lag
  end
  if lag gt lag_max
    let lag_max = lag
  end
end

* report delays, skew and the eye at RXD about the bit grid
let rise_ps = sum_rise / 11 * 1e12
let fall_ps = sum_fall / 12 * 1e12
let skew_ps = rise_ps - fall_ps
let rise_max_ps = max_rise * 1e12
let fall_max_ps = max_fall * 1e12
let eye_ui = 1 - (lag_max - lag_min) / ui
echo "rx_delay_rise_ps = $&rise_ps"
echo "rx_delay_fall_ps = $&fall_ps"
echo "rx_delay_skew_ps = $&skew_ps"
echo "rx_delay_rise_max_ps = $&rise_max_ps"
echo "rx_delay_fall_max_ps = $&fall_max_ps"
echo "rx_delay_ps = $&rise_max_ps"
echo "rx_delay_ps = $&fall_max_ps"
echo "rx_eye_ui = $&eye_ui"
let comp_ua = comp_current * 1e6
echo "rx_comp_current_ua = $&comp_ua"
.endc
.end
