* slvs_cmfb_ota
.subckt slvs_cmfb_ota VDD VSS PBIAS VCMS VREF NGATE

* tail, one unit
xtail tail PBIAS VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u  $ 50 uA

* input pair
* VCMS sits on the diode side, so the loop is negative through the replica's inverting sink.
* The bulk stays on VDD: body effect raises |Vtp|, and NGATE may rise to VREF + |Vtp| before the VREF side leaves saturation.
xin_cm mirror VCMS tail VDD sg13_lv_pmos w=64u l=2u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u  $ wide for gm at 25 uA, the loop's gain at the hot corners
xin_ref NGATE VREF tail VDD sg13_lv_pmos w=64u l=2u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u

* NMOS mirror load
xload_d mirror mirror VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u  $ L of 2 um for gds, small enough to keep the mirror pole far above 20 MHz
xload_o NGATE mirror VSS VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* compensation, dominant pole at NGATE
xccomp NGATE VSS cap_cmim w=45u l=45u  $ 3 pF, unity gain near 15 MHz at typical
.ends
