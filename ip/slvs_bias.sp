* slvs_bias
.subckt slvs_bias VDD VSS IBIAS PBIAS PCAS VREF

* reference diode, one cascoded unit
* The gate is taken from the cascode's drain, so the diode sits at the same Vsd as every copy.
xdiode diode_mid IBIAS VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u  $ unit: 50 uA at about 0.17 V overdrive
xdiode_cas IBIAS PCAS diode_mid VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u  $ as the copies' cascodes

* PBIAS filter
* The rppd and the MIM hold PBIAS to VDD above 1 MHz, so supply ripple never reaches the mirrors' Vsg
* through the diode, which the IBIAS pin's capacitance drags towards VSS.
xrfilt IBIAS PBIAS VSS rppd w=0.5u l=65.18u b=2  $ about 100 kohm, pole near 250 kHz with the MIM; drawn in three segments, as long as 197 um straight
xcfilt PBIAS VDD cap_cmim w=64u l=64u  $ 6.2 pF, large against the mirrors' Cgd

* cascode bias referred to VDD
* A current sink, not a resistor, pulls the PCAS diode, so PCAS follows VDD at 10 MHz.
xpcas_src pcas_ref PBIAS VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u  $ unit copy
xpcas_ndiode pcas_ref pcas_ref VSS VSS sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=64.2u pd=41.5u  $ weak inversion: the copy saturates at 0.1 V
xpcas_nsink PCAS pcas_ref VSS VSS sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=64.2u pd=41.5u
xpcas PCAS PCAS VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ weak diode: each copy keeps about 0.2 V across its source
xcpcas PCAS VDD cap_cmim w=26u l=26u  $ 1 pF

* common-mode reference, one cascoded unit into 4 kohm
xvref_src vref_mid PBIAS VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u  $ unit copy
xvref_cas VREF PCAS vref_mid VDD sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u  $ cascode keeps the copy off VDD ripple
xrvref VREF VSS VSS rppd w=1u l=15.5u b=0  $ 4 kohm: 50 uA gives 0.2 V
xcvref VREF VSS cap_cmim w=52u l=52u  $ 4 pF
.ends
