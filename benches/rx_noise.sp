* rx_noise: input-referred noise of the receiver at its trip point
.include $ROOT/benches/supply.inc
vsupply vdd_source 0 {vdd}

* bias block
xbias vdd 0 ibias pbias pcas vref slvs_bias

* differential source of 2 x 50 ohm around a 0.2 V common mode
vcm cm 0 0.2
vd vd 0 dc 0 ac 1
ep src_p cm vd 0 0.5
en src_n cm vd 0 -0.5
rsp src_p rxp 50
rsn src_n rxn 50

.include $ROOT/ip/slvs_rx.sp
xdut vdd 0 pbias rxp rxn rxd slvs_rx

* next stage, one flip-flop input and 20 fF of wiring
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
xff q clk rxd vdd vdd 0 sg13g2_dfrbpq_1
vclk clk 0 0
cload rxd 0 20f

* pin differential for the measure
bpin pin 0 v=v(rxp)-v(rxn)

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is used throughout.
option sparse reltol=1e-4

* find the trip point at RXD
dc vd -0.12 0.12 0.1m
let half = 0.5 * v(vdd_source)[0]
meas dc trip find v(vd) when v(rxd)=$&half
meas dc pin_trip find v(pin) when v(rxd)=$&half
let trip_mv = 1000 * pin_trip
echo "trip_mv = $&trip_mv"

* bias the comparator at its trip point
alter vd dc=$&trip
op
let out_v = v(xdut.out)
echo "comparator_out_v = $&out_v"

* gain from the pins to the comparator output
ac dec 20 1k 100g
let gain = mag(v(xdut.out))/mag(v(pin))
let gain_low = gain[0]
let gain_corner = gain_low/sqrt(2)
let gain_db = db(gain_low)
echo "comparator_gain_db = $&gain_db"
meas ac bandwidth_hz when gain=$&gain_corner fall=1
let bandwidth_mhz = bandwidth_hz/1e6
echo "comparator_bandwidth_mhz = $&bandwidth_mhz"
set gain_value = $&gain_low

* output noise of the comparator, referred to the pins by the low-frequency gain
noise v(xdut.out) vd dec 20 1k 100g
let output_rms = 1000 * onoise_total
let input_rms_uv = 1000 * output_rms / $gain_value
echo "output_noise_mv = $&output_rms"
echo "input_noise_uv = $&input_rms_uv"
.endc
.end
