* link bench: supply, bias, co-simulated PRBS7 logic and the DUT
* The deck sets ui and rx_phase, ties LPBK and loads the link pins.

* CLK_RX phase after CLK, one tester setting for each rate
* Over tt, ss_cold, ss_hot and ff_hot RXD crossed 1.21 to 2.00 ns after CLK in loopback and
* 2.19 to 3.06 ns through the channel at 320 Mb/s, so 0.56 ns keeps about 0.63 ns clear of
* both ends. At 640 Mb/s the channel's crossings fell 0.62 to 1.55 ns after CLK, and those of
* link_loopback run with ui=1.5625n 1.20 to 2.07 ns, which wraps to 0.51 ns. That leaves only
* 0.11 ns between them, and 0.56 ns is its middle.
.param rx_phase_320=0.56n
.param rx_phase_640=0.56n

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
