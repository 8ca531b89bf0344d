* model parameters: receiver block
.include @header@
.include @netlist@
.include @root@/benches/supply.inc
vsupply vdd_source 0 {vdd}
.include @pdk_root@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include @root@/ip/slvs_rx.sp

* DUT, with the off loopback gates on its pins as in monlvs
xbias vdd 0 ibias pbias pcas vref slvs_bias
xrx vdd 0 pbias rxp rxn rxd slvs_rx
xloopback vdd 0 lpbk far_p far_n rxp rxn slvs_loopback
xlpbk_tie lpbk vdd_bench 0 sg13g2_tielo
vfar_p far_p 0 0.2
vfar_n far_n 0 0.2

* bridge current into the pins, common mode held through 2 x 10 kohm
itx rxn rxp dc @drive_dc@ ac 1 pwl(
@drive@)
vcm cm 0 0.2
rcm_p rxp cm 10k
rcm_n rxn cm 10k

* RXD load, one flip-flop input and 20 fF
xff q clk rxd vdd_bench vdd_bench 0 sg13g2_dfrbpq_1
vclk clk 0 0
crxd rxd 0 20f

.save v(rxp) v(rxn) v(rxd)

.control
set num_threads=1
option method=gear reltol=1e-4
op
ac lin 1 @frequency@ @frequency@
let admittance = 1 / (v(rxp) - v(rxn))
let rx_conductance = real(admittance)
let rx_susceptance = imag(admittance)
echo "rx_conductance = $&rx_conductance"
echo "rx_susceptance = $&rx_susceptance"
dc itx @sweep_low@ @sweep_high@ @sweep_step@
set wr_singlescale
set wr_vecnames
wrdata @sweep@ v(rxp) v(rxn) v(rxd)
tran 10p @stop@
wrdata @waveforms@ v(rxp) v(rxn) v(rxd)
.endc
.end
