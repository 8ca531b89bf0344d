* link bench: supply, bias, co-simulated PRBS7 logic and the DUT
* The deck sets ui and rx_phase, ties LPBK and loads the link pins.

* CLK_RX phase after CLK, one tester setting for each rate and mode
* With the receiver drawn, RXD crossed 0.87 to 1.50 ns after CLK in loopback and 1.94 to
* 2.56 ns through the channel over tt, ss_cold, ss_hot and ff_hot at 320 Mb/s, so 0.15 ns sits
* in the middle of the gap and keeps about 0.7 ns clear of both. At 640 Mb/s the two modes'
* crossings overlap, so each mode has its own phase. Through the channel the crossings wrap
* to 0.37 to 1.00 ns; 0.04 ns keeps the 0.6 ns of setup that the checker's flip-flop and the
* TXD budget of the flow take and leaves 0.33 ns of hold. In loopback (0.87 to 1.50 ns) the
* same rule gives 0.54 ns.
.param rx_phase_320=0.15n
.param rx_phase_640=0.04n
.param rx_phase_640_loopback=0.54n

.include $ROOT/benches/supply.inc
vsupply vdd_source 0 {vdd}
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/slvs_tx.sp
.include $ROOT/ip/slvs_rx.sp
.include $ROOT/ip/monlvs.sp

* DRV[1:0], the specification's 2 unless a run sets drv
.param drv=2 drive={drv}
.include $ROOT/benches/drive.inc
.include $ROOT/benches/bist.inc

* PRBS7 generator and checker by co-simulation
xbist txd rxd clk clk_rx rst_n pass err0 err1 err2 err3 err4 err5 err6 err7 vdd_logic bist_harness
+ ui={ui} rx_phase={rx_phase}

* DUT, its supply current through a 0 V meter
vmeter vdd vdd_dut 0
xdut vdd_dut 0 ibias txd drv0 drv1 lpbk txp txn rxp rxn rxd monlvs
