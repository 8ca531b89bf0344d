* slvs_tx
.subckt slvs_tx VDD VSS TXD DRV0 DRV1 PE0 PE1 PBIAS PCAS VREF TXP TXN
xpredriver VDD VSS PBIAS TXD PE0 PE1 dp dn bp bn bp_b bn_b slvs_tx_predriver
xdriver VDD VSS PBIAS PCAS dp dn bp bn bp_b bn_b DRV0 DRV1 PE0 PE1 ngate vcms TXP TXN slvs_tx_driver
xota VDD VSS PBIAS vcms VREF ngate slvs_cmfb_ota
.ends
