* link bench: supply, bias, co-simulated PRBS7 logic and the DUT
* The deck sets ui and rx_phase, ties LPBK and loads the link pins.
.include $ROOT/benches/supply.inc
vsupply vdd_source 0 {vdd}
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/slvs_tx.sp
.include $ROOT/ip/slvs_rx.sp
.include $ROOT/ip/monlvs.sp
.include $ROOT/benches/bist.inc

* PRBS7 generator and checker by co-simulation
xbist txd rxd clk clk_rx rst_n pass err0 err1 err2 err3 err4 err5 err6 err7 vdd_logic bist_harness
+ ui={ui} rx_phase={rx_phase}

* DUT, its supply current through a 0 V meter
vmeter vdd vdd_dut 0
xdut vdd_dut 0 ibias txd lpbk txp txn rxp rxn rxd monlvs
