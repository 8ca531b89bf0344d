* slvs_tx
.subckt slvs_tx VDD VSS TXD DRV0 DRV1 PE0 PE1 PBIAS PCAS VREF TXP TXN
xpredriver VDD VSS TXD dp dn slvs_tx_predriver
xdriver VDD VSS PBIAS PCAS dp dn DRV0 DRV1 ngate vcms TXP TXN slvs_tx_driver
xota VDD VSS PBIAS vcms VREF ngate slvs_cmfb_ota
.ends
