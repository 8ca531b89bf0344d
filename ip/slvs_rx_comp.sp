* SLVS receiver comparator
.subckt slvs_rx_comp VDD VSS PBIAS INP INN OUT

* tail, four bias units for 200 uA
xt1 tail PBIAS VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xt2 tail PBIAS VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xt3 tail PBIAS VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xt4 tail PBIAS VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* input pair in its own n-well tied to the tail. W/L of 800 holds Vsg near
* 0.46 V at ss_cold, which leaves the tail 60 mV beyond saturation at 0.35 V
* common mode. A narrower pair loses that headroom, a wider one slows OUT.
xp1 dia INN tail tail sg13_lv_pmos w=280u l=0.3u ng=28 as=56.2p ad=53.2p ps=311.2u pd=290.6u
xp2 OUT INP tail tail sg13_lv_pmos w=280u l=0.3u ng=28 as=56.2p ad=53.2p ps=311.2u pd=290.6u

* mirror load, 4.8 um2 each, W/L of 53 for a low resting level
xn1 dia dia VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xn2 OUT dia VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* wiring on every node, and the pair's n-well on the tail
xwt tail VSS cparasitic c=60f
xwd dia VSS cparasitic c=10f
xwo OUT VSS cparasitic c=10f
.ends
