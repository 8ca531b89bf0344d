* SLVS receiver output buffer
.subckt slvs_rx_buffer VDD VSS IN OUT

* one inverter for one flip-flop input and 20 fF
* The NMOS is wider than a balanced ratio, so the trip sits below VDD/2 and the slower
* rising edge of the comparator's output is caught earlier.
xn OUT IN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp OUT IN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends
