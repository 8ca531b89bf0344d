* model parameters: transmitter model in the block fixture
vsupply vdd 0 @vdd@

* TXD as the transmitter block saw it
vtxd txd 0 pwl(
@txd@)

* DRV[1:0] at 2
vdrv0 drv0 0 0
vdrv1 drv1 0 @vdd@

* model
ntx vdd 0 txd drv0 drv1 txp txn tx_model @tx_parameters@
.model tx_model slvs_tx

* pads and a 100 ohm load
cpad_p txp 0 0.5p
cpad_n txn 0 0.5p
rload txp txn 100

.save v(txd) v(txp) v(txn)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 10p @stop@
set wr_singlescale
set wr_vecnames
wrdata @waveforms@ v(txd) v(txp) v(txn)
.endc
.end
