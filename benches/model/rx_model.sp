* model parameters: receiver model in the block fixture
vsupply vdd 0 @vdd@

* model
nrx vdd 0 rxp rxn rxd rx_model @rx_parameters@
.model rx_model slvs_rx

* bridge current into the pins, common mode held through 2 x 10 kohm
itx rxn rxp pwl(
@drive@)
vcm cm 0 0.2
rcm_p rxp cm 10k
rcm_n rxn cm 10k

* RXD load, the flip-flop's D input taken as 3 fF beside the 20 fF
crxd rxd 0 23f

.save v(rxp) v(rxn) v(rxd)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 10p @stop@
set wr_singlescale
set wr_vecnames
wrdata @waveforms@ v(rxp) v(rxn) v(rxd)
.endc
.end
