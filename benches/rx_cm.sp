* rx_cm: receiver common-mode range and loopback on-resistance

.include $ROOT/benches/supply.inc
vsupply vdd_source 0 {vdd}

* bias block
xbias vdd 0 ibias pbias pcas vref slvs_bias

* differential source of 2 x 50 ohm, 20 mV at the pins
vcm cm 0 0.2
vd vd 0 0.04
ep src_p cm vd 0 0.5
en src_n cm vd 0 -0.5
rsp src_p rxp 50
rsn src_n rxn 50

.include $ROOT/ip/slvs_rx.sp
xdut vdd 0 pbias rxp rxn rxd slvs_rx

* copy of one comparator tail finger pair on the tail's own bias, drain held at the tail's level
* Extraction renumbers the comparator's devices and folding merges its tail fingers, so the
* saturation voltage is read from this copy. The VCVS senses the tail without loading it,
* and the copy's current is put back into VDD so that the supply drop stays as it was.
xtail_copy tail_copy xdut.xcomp.ptail vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
vtail_copy tail_copy tail_forced 0
etail_copy tail_forced 0 xdut.xcomp.tail 0 1
ftail_copy 0 vdd vtail_copy 1

* next stage, one flip-flop input and 20 fF of wiring
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
xff q clk rxd vdd vdd 0 sg13g2_dfrbpq_1
vclk clk 0 0
cload rxd 0 20f

* loopback gates held on, 10 mV across each gate around its level
vlpbk lpbk_src 0 {vdd}
rlpbk lpbk_src lpbk 1k
xlb vdd 0 lpbk txp txn lbp lbn slvs_loopback
vtxp txp 0 0.105
vlbp lbp 0 0.095
vtxn txn 0 0.405
vlbn lbn 0 0.395

* loopback gates held off, AC drive on one receiver pin for its added capacitance
xlboff vdd 0 0 offtxp offtxn offrxp offrxn slvs_loopback
voffrxp offrxp 0 dc 0.2 ac 1
voffrxn offrxn 0 0.2
vofftxp offtxp 0 0.2
vofftxn offtxn 0 0.2

.control
set num_threads=1
let margin_min = 1
let errors = 0

* step the common mode, both input polarities at each step
foreach level 0.15 0.2 0.25 0.3 0.35
  alter vcm dc = $level
  alter vd dc = 0.04
  op
  if v(rxd) lt 0.9 * v(vdd_source)
    let errors = errors + 1
  end
  let margin = v(vdd) - v(xdut.xcomp.tail) - @n.xtail_copy.nsg13_lv_pmos[vdss]
  if margin lt margin_min
    let margin_min = margin
  end
  alter vd dc = -0.04
  op
  if v(rxd) gt 0.1 * v(vdd_source)
    let errors = errors + 1
  end
  let margin = v(vdd) - v(xdut.xcomp.tail) - @n.xtail_copy.nsg13_lv_pmos[vdss]
  if margin lt margin_min
    let margin_min = margin
  end
end

* on-resistance of the gates from the last operating point
let ron_low = 0.01 / (-i(vtxp))
let ron_high = 0.01 / (-i(vtxn))
let ron = ron_low
if ron_high gt ron
  let ron = ron_high
end

let tail_margin_mv = margin_min * 1000
echo "tail_margin_mv = $&tail_margin_mv"
echo "cm_errors = $&errors"
echo "ron_low_ohm = $&ron_low"
echo "ron_high_ohm = $&ron_high"
echo "ron_ohm = $&ron"

* capacitance that the off gates add to a receiver pin, at 100 MHz
ac lin 1 100meg 100meg
let off_cap_ff = abs(imag(i(voffrxp))) / (2 * 3.14159265 * 1e8) * 1e15

echo "loopback_off_cap_ff = $&off_cap_ff"
.endc
.end
