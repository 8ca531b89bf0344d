* monlvs
.subckt monlvs VDD VSS IBIAS TXD DRV0 DRV1 PE0 PE1 LPBK TXP TXN RXP RXN RXD
xbias VDD VSS IBIAS pbias pcas vref slvs_bias
xtx VDD VSS TXD DRV0 DRV1 PE0 PE1 pbias pcas vref TXP TXN slvs_tx
xloopback VDD VSS LPBK TXP TXN RXP RXN slvs_loopback
xrx VDD VSS pbias RXP RXN RXD slvs_rx
.ends
