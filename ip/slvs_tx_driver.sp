* slvs_tx_driver
.subckt slvs_tx_driver VDD VSS PBIAS PCAS DP DN DRV0 DRV1 NGATE VCMS TXP TXN

* segment select
* An NMOS passes PCAS to a segment's cascode gate, and a PMOS parks the gate at VDD when the
* segment is off, so no switch sits in the PBIAS line or its filter. DRV is static: each change
* kicks PCAS and PBIAS, and the common mode takes about 2 us to settle.
xsel0_n cas0 DRV0 PCAS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u
xsel0_p cas0 DRV0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u
xsel1_n cas1 DRV1 PCAS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u
xsel1_p cas1 DRV1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u

* DRV 3 decode, NAND and inverter
xand_pa and_n DRV0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u
xand_pb and_n DRV1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u
xand_na and_n DRV0 and_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u
xand_nb and_mid DRV1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
xand_ip drv3 and_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xand_in drv3 and_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u

* bridge source, cascoded units of 50 uA in three segments
xsrc_a src_a PBIAS VDD VDD sg13_lv_pmos w=240u l=0.5u ng=40 as=45.6p ad=45.6p ps=255.2u pd=255.2u  $ 20 units, always on
xcas_a top PCAS src_a VDD sg13_lv_pmos w=240u l=0.3u ng=40 as=45.6p ad=47.4p ps=255.2u pd=267.8u  $ short L: low Vdsat, the top node can rise to 0.46 V
xsrc_b src_b PBIAS VDD VDD sg13_lv_pmos w=120u l=0.5u ng=20 as=22.8p ad=22.8p ps=127.6u pd=127.6u  $ 10 units, DRV0
xcas_b top cas0 src_b VDD sg13_lv_pmos w=120u l=0.3u ng=20 as=22.8p ad=24.6p ps=127.6u pd=140.2u
xsrc_c src_c PBIAS VDD VDD sg13_lv_pmos w=240u l=0.5u ng=40 as=45.6p ad=45.6p ps=255.2u pd=255.2u  $ 20 units, DRV1
xcas_c top cas1 src_c VDD sg13_lv_pmos w=240u l=0.3u ng=40 as=45.6p ad=49.2p ps=255.2u pd=280.4u

* NMOS H-bridge
* DP high steers the current out of TXP and back through TXN.
xbr_hp top DP TXP VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=22.8p ad=23.55p ps=129.1u pd=134.4u  $ Vgs only VDD - 0.3 V, wide for 15 ohm
xbr_hn top DN TXN VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=22.8p ad=23.55p ps=129.1u pd=134.4u
xbr_lp TXP DN low VSS sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u  $ full Vgs, 6 ohm: headroom for the sink at 2.5 mA
xbr_ln TXN DP low VSS sg13_lv_nmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u

* sink degeneration
* The low pin rises as the drive falls, so the resistance above the sink rises with it and
* keeps the sink's drain near 60 mV: 90, 40, 11 and 3 ohm at DRV 0 to 3. Without it the sink
* saturates at DRV 0 and the replica loop's phase margin falls to 25 degrees.
xdeg_r0 low sink VSS rppd w=20u l=6.65u b=0  $ 90 ohm, always
xdeg_r1 low deg1 VSS rppd w=20u l=4.35u b=0  $ 60 ohm
xdeg_s1 deg1 DRV0 sink VSS sg13_lv_nmos w=50u l=0.13u ng=10 as=10.25p ad=9.5p ps=59.1u pd=53.8u  $ 12 ohm
xdeg_s2 low DRV1 sink VSS sg13_lv_nmos w=50u l=0.13u ng=10 as=9.5p ad=9.5p ps=53.8u pd=53.8u  $ 12 ohm
xdeg_s3 low drv3 sink VSS sg13_lv_nmos w=150u l=0.13u ng=30 as=29.25p ad=28.5p ps=166.7u pd=161.4u  $ 4 ohm

* bridge sink in triode
xsink sink NGATE VSS VSS sg13_lv_nmos w=1200u l=0.3u ng=60 as=228p ad=228p ps=1223u pd=1223u  $ overdrive near 0.1 V at 2.5 mA, room for 4 mA below the OTA's window top

* 1/10 replica of sources, closed switches, load and sink
xrep_src_a rep_a PBIAS VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4 as=4.56p ad=4.56p ps=25.52u pd=25.52u  $ 2 units
xrep_cas_a rep_top PCAS rep_a VDD sg13_lv_pmos w=24u l=0.3u ng=4 as=4.56p ad=6.36p ps=25.52u pd=38.12u
xrep_src_b rep_b PBIAS VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2 as=2.28p ad=2.28p ps=12.76u pd=12.76u  $ 1 unit
xrep_cas_b rep_top cas0 rep_b VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=2.28p ad=4.08p ps=12.76u pd=25.36u
xrep_src_c rep_c PBIAS VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4 as=4.56p ad=4.56p ps=25.52u pd=25.52u  $ 2 units
xrep_cas_c rep_top cas1 rep_c VDD sg13_lv_pmos w=24u l=0.3u ng=4 as=4.56p ad=6.36p ps=25.52u pd=38.12u
xrep_hp rep_top VDD rep_p VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  $ upper bridge switch / 10, always on
xrep_ln rep_n VDD rep_low VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=1.9p ad=3.4p ps=10.76u pd=21.36u  $ lower bridge switch / 10, always on

* replica load, ten times a termination leg on each side
* rsil in series with rhigh, as the receiver's termination, so the two drift together over temperature
xrep_sp rep_p rep_pm VSS rsil w=1u l=33u b=0
xrep_hp2 rep_pm VCMS VSS rhigh w=6.4u l=0.96u b=0
xrep_hn2 VCMS rep_nm VSS rhigh w=6.4u l=0.96u b=0
xrep_sn rep_nm rep_n VSS rsil w=1u l=33u b=0

* replica degeneration and sink, ten times the resistance at a tenth of the width
xrep_deg_r0 rep_low rep_sink VSS rppd w=2u l=6.65u b=0
xrep_deg_r1 rep_low rep_deg1 VSS rppd w=2u l=4.35u b=0
xrep_deg_s1 rep_deg1 DRV0 rep_sink VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=1.7p ps=5.38u pd=10.68u
xrep_deg_s2 rep_low DRV1 rep_sink VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xrep_deg_s3 rep_low drv3 rep_sink VSS sg13_lv_nmos w=15u l=0.13u ng=3 as=3.6p ad=2.85p ps=21.44u pd=16.14u
xrep_sink rep_sink NGATE VSS VSS sg13_lv_nmos w=120u l=0.3u ng=6 as=22.8p ad=22.8p ps=122.3u pd=122.3u  $ sink / 10
.ends
