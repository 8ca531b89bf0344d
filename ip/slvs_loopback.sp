* SLVS loopback switch
.subckt slvs_loopback VDD VSS LPBK TXP TXN RXP RXN

* gate drive, the NMOS gates hang on LPBK itself
xinvn lpbk_b LPBK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvp lpbk_b LPBK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NMOS carries the link levels of 0.1 to 0.4 V. At 0.4 V and ss_cold its
* overdrive is only about 0.15 V, so 320 um at minimum L is needed for
* 12.5 ohm against the 15 ohm target.
xnp RXP LPBK TXP VSS sg13_lv_nmos w=320u l=0.13u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u
xnn RXN LPBK TXN VSS sg13_lv_nmos w=320u l=0.13u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u

* PMOS kept small, it barely conducts below 0.4 V and mainly adds pin capacitance
xpp RXP lpbk_b TXP VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xpn RXN lpbk_b TXN VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
.ends
