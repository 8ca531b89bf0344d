* SLVS receiver output buffer
.subckt slvs_rx_buffer VDD VSS IN OUT

* first stage, a copy of the comparator's mirror device against a narrow
* PMOS, so its trip follows the resting level across corners. The ratio
* balances rising and falling delays at tt.
xn1 s1 IN VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xp1 s1 IN VDD VDD sg13_lv_pmos w=1.75u l=0.3u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u

* second stage, small to keep the first stage's load low
xn2 s2 s1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 s2 s1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output stage for one flip-flop input and 20 fF
xn3 OUT s2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp3 OUT s2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
.ends
