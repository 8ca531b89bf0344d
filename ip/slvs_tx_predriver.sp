* slvs_tx_predriver
.subckt slvs_tx_predriver VDD VSS PBIAS TXD PE0 PE1 DP DN BP BN BP_B BN_B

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

* boost taps, small on TXD
* The falling edge's boost gate takes five stages from TXD and the rising edge's six, so each
* closes 25 to 95 ps after the main edge's zero crossing, once the old low pin's lower switch has
* opened. A boost switch closed earlier drains btop into that pin and the boost starts late.
xtap1_p tap_b TXD VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.23p ps=3.08u pd=1.58u  $ 1.8 um of gate on TXD: each um more costs tx_delay about 1.5 ps at ss_cold
xtap1_n tap_b TXD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.11p ps=1.88u pd=0.98u
xtap2_p tap tap_b VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=0.57p ps=6.68u pd=3.38u
xtap2_n tap tap_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.29p ps=3.68u pd=1.88u
xtap3_p tap3 tap VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=8.68u pd=6.38u
xtap3_n tap3 tap VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=0.57p ps=6.68u pd=3.38u
xtap4_p tap4 tap3 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=8.68u pd=6.38u
xtap4_n tap4 tap3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=0.57p ps=6.68u pd=3.38u

* PE 0 decode
xoff_pa off_p PE0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
xoff_pb pe_off PE1 off_p VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u
xoff_na pe_off PE0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
xoff_nb pe_off PE1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u

* pulse timers, two units of 50 uA ramping a MIM
* A timer is released when its pulse starts and disarms its NAND once the MIM crosses the NOR's
* threshold, so the pulse lasts C x Vth / I. The unit follows IBIAS rather than the corner, and
* the threshold falls with VDD where the MIM grows. Each timer idles in reset and draws its units,
* except at PE 0, where both are cut off and disarmed.
xtmp_src tmp_src PBIAS VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4 as=5.82p ad=4.56p ps=33.2u pd=25.52u  $ 2 units
xtmp_on tmp_ramp pe_off tmp_src VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=0.76p ad=1.36p ps=4.38u pd=8.68u
xtmp_c tmp_ramp VSS cap_cmim w=4u l=4u
xtmp_rst tmp_ramp tap3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=0.57p ps=6.68u pd=3.38u  $ reset while TXD is low
xtmp_pa tmp_mid pe_off VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=12.68u pd=8.76u
xtmp_pb arm_p tmp_ramp tmp_mid VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xtmp_na arm_p tmp_ramp VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=0.57p ps=6.68u pd=3.38u
xtmp_nb arm_p pe_off VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
xtmn_src tmn_src PBIAS VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4 as=5.82p ad=4.56p ps=33.2u pd=25.52u  $ 2 units
xtmn_on tmn_ramp pe_off tmn_src VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=0.76p ad=1.36p ps=4.38u pd=8.68u
xtmn_c tmn_ramp VSS cap_cmim w=4.4u l=4.4u  $ larger than the rising edge's, to even the widths of the two pulses
xtmn_rst tmn_ramp tap VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=0.57p ps=6.68u pd=3.38u  $ reset while TXD is high
xtmn_pa tmn_mid pe_off VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=12.68u pd=8.76u
xtmn_pb arm_n tmn_ramp tmn_mid VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xtmn_na arm_n tmn_ramp VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=0.57p ps=6.68u pd=3.38u
xtmn_nb arm_n pe_off VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u

* pulse of each direction, from the new TXD while its timer is still armed
xbpb_pa BP_B tap4 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
xbpb_pb BP_B arm_p VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=14.68u pd=10.76u
xbpb_na BP_B tap4 bpb_mid VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=3.04p ad=3.04p ps=17.52u pd=17.52u
xbpb_nb bpb_mid arm_p VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=3.88p ad=3.04p ps=22.12u pd=17.52u
xbnb_pa BN_B tap3 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
xbnb_pb BN_B arm_n VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=14.68u pd=10.76u
xbnb_na BN_B tap3 bnb_mid VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=1.9p ad=1.9p ps=10.76u pd=10.76u
xbnb_nb bnb_mid arm_n VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=14.68u pd=10.76u

* boost switch gates
xbp_p BP BP_B VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=5.82p ad=4.56p ps=33.2u pd=25.52u
xbp_n BP BP_B VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=16.68u pd=12.38u
xbn_p BN BN_B VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=5.82p ad=4.56p ps=33.2u pd=25.52u
xbn_n BN BN_B VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=16.68u pd=12.38u
.ends
