SLVS receiver input offset

* supply through the package, with the SoC's decoupling
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_pkg 0.5
lsup vdd_pkg vdd 1n
cdec vdd 0 100p

* bias, one unit diode fed from a bench current source
xbias pbias pbias vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
ibias pbias 0 50u
rbias pbias 0 1meg
cbias pbias 0 1.5p

* differential source of 2 x 50 ohm around a 0.2 V common mode
vcm cm 0 0.2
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
dc vd -0.12 0.12 0.2m

* report the offset only when RXD swings the right way across the sweep
let half = 0.5 * v(vdd_src)[0]
let first = v(rxd)[0]
let last = v(rxd)[length(v(rxd)) - 1]
let swings = 0
if first lt 0.1 * v(vdd_src)[0]
  if last gt 0.9 * v(vdd_src)[0]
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
