* slvs_tx_driver
.subckt slvs_tx_driver VDD VSS PBIAS PCAS DP DN NGATE VCMS TXP TXN

* bridge source, 40 units with cascode
xsrc src_mid PBIAS VDD VDD sg13_lv_pmos w=480u l=0.5u ng=80 as=93p ad=91.2p ps=523u pd=510u  $ 40 units, 2 mA
xsrc_cas top PCAS src_mid VDD sg13_lv_pmos w=480u l=0.3u ng=80 as=93p ad=91.2p ps=523u pd=510u  $ short L: low Vdsat, the top node can rise to 0.46 V

* NMOS H-bridge
* DP high steers the current out of TXP and back through TXN.
xbr_hp top DP TXP VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=25.1p ad=22.8p ps=146u pd=129u  $ Vgs only VDD - 0.3 V, wide for 15 ohm
xbr_hn top DN TXN VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=25.1p ad=22.8p ps=146u pd=129u
xbr_lp TXP DN sink VSS sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.1u pd=107.6u  $ full Vgs, 6 ohm: headroom for the sink at 2.5 mA
xbr_ln TXN DP sink VSS sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.1u pd=107.6u

* bridge sink in triode
xsink sink NGATE VSS VSS sg13_lv_nmos w=800u l=0.3u ng=160 as=154p ad=152p ps=871u pd=861u  $ overdrive near 0.1 V at 70 mV drain

* 1/10 replica of source, closed switches, 2 x 500 ohm load and sink
xrep_src rep_mid PBIAS VDD VDD sg13_lv_pmos w=48u l=0.5u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u  $ 4 units, 200 uA
xrep_cas rep_top PCAS rep_mid VDD sg13_lv_pmos w=48u l=0.3u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u
xrep_hp rep_top VDD rep_p VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u  $ upper bridge switch / 10, always on
xrep_ln rep_n VDD rep_sink VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=1.9p ad=3.4p ps=10.8u pd=21.3u  $ lower bridge switch / 10, always on
xrep_rp rep_p VCMS VSS rsil w=1u l=71.5u b=0  $ 500 ohm, ten times half the line load
xrep_rn VCMS rep_n VSS rsil w=1u l=71.5u b=0
xrep_sink rep_sink NGATE VSS VSS sg13_lv_nmos w=80u l=0.3u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u  $ sink / 10
.ends
