* SLVS receiver
.subckt slvs_rx VDD VSS PBIAS RXP RXN RXD
xterm RXP RXN VSS slvs_rx_term
xcomp VDD VSS PBIAS RXP RXN out slvs_rx_comp
xbuf VDD VSS out RXD slvs_rx_buffer
.ends
