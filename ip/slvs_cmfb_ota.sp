* slvs_cmfb_ota
.subckt slvs_cmfb_ota VDD VSS PBIAS VCMS VREF NGATE

* tail, a quarter unit
xtail tail PBIAS VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 12.5 uA: lower gm sets a lower unity gain, and the mirror keeps its headroom at ff

* input pair
* VCMS sits on the diode side, so the loop is negative through the replica's inverting sink.
* The bulk stays on VDD: body effect raises |Vtp|, and NGATE may rise to VREF + |Vtp| before the VREF side leaves saturation.
xin_cm mirror VCMS tail VDD sg13_lv_pmos w=64u l=2u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u  $ near weak inversion, gain at the hot corners
xin_ref NGATE VREF tail VDD sg13_lv_pmos w=64u l=2u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u

* NMOS mirror load
xload_d mirror mirror VSS VSS sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u  $ L of 4 um for gds, mirror pole still several times the unity gain
xload_o NGATE mirror VSS VSS sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* compensation, dominant pole at NGATE
xccomp NGATE VSS cap_cmim w=72u l=72u  $ 7.8 pF, unity gain near 12 MHz at ff_wcs_cold and 5 MHz at typical
.ends
