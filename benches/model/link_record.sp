* model records: model pair through the channel
vsupply vdd 0 @vdd@

* DRV[1:0] at 2
vdrv0 drv0 0 0
vdrv1 drv1 0 @vdd@

* bit stream on TXD from a 50 ps source through 50 ohm
vtxd txd_source 0 pwl(
@txd@)
rtxd txd_source txd 50
ctxd txd 0 5f

* model pair, its pins joined by the channel
ntx vdd 0 txd drv0 drv1 txp txn tx_model @tx_parameters@
.model tx_model slvs_tx
xchannel txp txn rxp rxn 0 channel
nrx vdd 0 rxp rxn rxd rx_model @rx_parameters@
.model rx_model slvs_rx

* RXD load, a flip-flop input and 20 fF
crxd rxd 0 23f

@channel@

.save @columns@

.control
set num_threads=1
option method=gear reltol=1e-4
tran 20p @stop@
set wr_singlescale
set wr_vecnames
wrdata @waveforms@ @columns@
.endc
.end
