* bench supply and bias current
* SoC supply: 0.5 ohm and 1 nH to the pins, 100 pF of decoupling there
* The deck sets the source itself (vsupply from vdd_source), DC or ramped.
rsupply vdd_source vdd_r 0.5
lsupply vdd_r vdd 1n
csupply vdd 0 100p

* bench-side logic supply
vbench vdd_bench 0 {vdd}

* IBIAS drawn out of the pin, with the bench's source resistance and pin capacitance
* The SoC's sink is an NMOS mirror, so the pin never goes below VSS while VDD ramps.
.param ibias = 50u
iref vdd_bench ibias_ref {ibias}
xibias_diode ibias_ref ibias_ref 0 0 sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xibias_sink ibias ibias_ref 0 0 sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
ribias ibias 0 1meg
cibias ibias 0 1.5p
