* slvs_tx_predriver
.subckt slvs_tx_predriver VDD VSS TXD DP DN

* input inverter
xin_p txd_b TXD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ 6 um of gate on TXD: with 3 um, TXD to the pins takes about 305 ps at ss
xin_n txd_b TXD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ fanout of four into the first stage of each chain

* DP chain
* DP has one inverter more than DN, so its inner stages taper by about two where DN's tapers by five.
* The two chains then have the same delay, and they track over the corners because both are plain inverters.
xdp1_p dp1 txd_b VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u  $ 10 um against xdn1's 8 um: the wiring of dp1 and dp2 as drawn slows DP's rising edge by 11 to 19 ps
xdp1_n dp1 txd_b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdp2_p dp2 dp1 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ fanout of 2.7 into the last stage
xdp2_n dp2 dp1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xdp3_p DP dp2 VDD VDD sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u  $ 3:1, DP rises faster than it falls, so DP and DN cross near 0.68 VDD
xdp3_n DP dp2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ no weak device: into the 0.3 pF of bridge gates the fall lags the rise by 20 to 45 ps

* DN chain, its last stage a copy of DP's
xdn1_p dn1 txd_b VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ fanout of five into the last stage, as slow as xdp1 and xdp2 together
xdn1_n dn1 txd_b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xdn2_p DN dn1 VDD VDD sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
xdn2_n DN dn1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
.ends
