* rx_offset: receiver input offset

.include $ROOT/benches/supply.inc
vsupply vdd_source 0 {vdd}

* bias block
xbias vdd 0 ibias pbias pcas vref slvs_bias

* differential source of 2 x 50 ohm, around 0.2 V unless a run sets vcm
.param vcm=0.2
vcm cm 0 {vcm}
vd vd 0 0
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
dc vd -0.12 0.12 1m

* report the offset only when RXD swings the right way across the sweep
let half = 0.5 * v(vdd_source)[0]
let first = v(rxd)[0]
let last = v(rxd)[length(v(rxd)) - 1]
let swings = 0
if first lt 0.1 * v(vdd_source)[0]
  if last gt 0.9 * v(vdd_source)[0]
    let swings = 1
  end
end
if swings
  meas dc pin_trip find v(pin) when v(rxd)=$&half
  let offset_mv = pin_trip * 1000
  echo "offset_mv = $&offset_mv"
else
  echo "RXD does not cross from low to high over the sweep"
end
.endc
.end
