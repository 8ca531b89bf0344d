* SLVS receiver comparator
.subckt slvs_rx_comp VDD VSS PBIAS INP INN OUT

* tail bias at a quarter of the unit's current density
* A unit-size diode fed 12.5 uA runs at about half the unit's overdrive, so the tail
* saturates some 60 mV lower than a PBIAS copy would. That headroom lets the input
* pair be a quarter of the width that a unit-biased tail needs at 0.35 V common mode.
xbias_copy bref PBIAS VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ quarter unit, 12.5 uA
xbias_ndiode bref bref VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ L of 2 um, the sink's drain sits 0.3 V higher
xbias_nsink ptail bref VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbias_pdiode ptail ptail VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  $ unit size

* tail, sixteen unit-size finger pairs for 200 uA
xtail tail ptail VDD VDD sg13_lv_pmos w=192u l=0.5u ng=32 as=38.28p ad=36.48p ps=216.76u pd=204.16u

* input pair in its own n-well tied to the tail
* 16 um2 each for about 0.6 mV of sigma. Vsg is about 0.52 V at ss_cold, which keeps the
* tail 70 mV beyond saturation at 0.35 V common mode, and the drains stay small.
xin_p da INP tail tail sg13_lv_pmos w=80u l=0.2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xin_n db INN tail tail sg13_lv_pmos w=80u l=0.2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u

* diode loads, low swing on the pair's drains
xload_p da da VSS VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.080p ad=2.280p ps=25.360u pd=12.760u  $ 1.6 um2, about 2 mV of input sigma
xload_n db db VSS VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.080p ad=2.280p ps=25.360u pd=12.760u

* output stage, both currents copied 1:1 so OUT swings rail to rail
* The pull-up runs through one more mirror than the pull-down; the buffer's trip point
* evens out the two delays.
xcopy_n OUT db VSS VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.080p ad=2.280p ps=25.360u pd=12.760u
xcopy_p pd da VSS VSS sg13_lv_nmos w=12u l=0.3u ng=2 as=4.080p ad=2.280p ps=25.360u pd=12.760u

* PMOS mirror, narrow and above minimum length
* The diode sets the drains of xcopy_p and xmirror_d while OUT rests at the buffer's trip, so
* channel-length modulation turns any difference between pd and the trip into offset. The high
* overdrive holds pd within 0.12 V of the trip at every corner, L of 0.2 um halves the error
* for each volt of it, and the small gate area keeps the pd pole fast.
xmirror_d pd pd VDD VDD sg13_lv_pmos w=10u l=0.2u ng=2 as=3.400p ad=1.900p ps=21.360u pd=10.760u
xmirror_o OUT pd VDD VDD sg13_lv_pmos w=10u l=0.2u ng=2 as=3.400p ad=1.900p ps=21.360u pd=10.760u
.ends
