* link bench: supply, bias, co-simulated PRBS7 logic and the DUT
* The deck sets ui and rx_phase, ties LPBK and loads the link pins.

* CLK_RX phase after CLK, one tester setting for each rate and mode
* With the tapered predriver and the whole pair drawn, RXD crossed 0.11 to 0.44 ns after CLK
* (wrapped) through the channel and 0.62 to 0.96 ns in loopback over tt, ss_cold, ss_hot and
* ff_hot at 640 Mb/s, so each mode has its own phase in the middle of its gap, 1.06 ns and
* 0.01 ns, about 0.61 ns from the crossings on both sides. At 320 Mb/s one phase serves both
* modes: 2.88 ns sits midway between the latest crossing through the channel and the
* earliest in loopback, about 0.87 ns from each.
.param rx_phase_320=2.88n
.param rx_phase_640=1.06n
.param rx_phase_640_loopback=0.01n

* Through the long channel at 640 Mb/s RXD crossed 0.78 to 1.35 ns after CLK over the same
* corners, at DRV 2 and at DRV 3, so its phase of 0.28 ns keeps about 0.49 ns from the
* crossings on both sides.
.param rx_phase_640_long=0.28n

.include $ROOT/benches/supply.inc
vsupply vdd_source 0 {vdd}
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/slvs_tx.sp
.include $ROOT/ip/slvs_rx.sp
.include $ROOT/ip/monlvs.sp

* DRV[1:0], the specification's 2 unless a run sets drv
.param drv=2 drive={drv}
.include $ROOT/benches/drive.inc

* PE[1:0], off unless a run sets pe
.param pe=0 emphasis={pe}
.include $ROOT/benches/emphasis.inc
.include $ROOT/benches/bist.inc

* PRBS7 generator and checker by co-simulation
xbist txd rxd clk clk_rx rst_n pass err0 err1 err2 err3 err4 err5 err6 err7 vdd_logic bist_harness
+ ui={ui} rx_phase={rx_phase}

* DUT, its supply current through a 0 V meter
vmeter vdd vdd_dut 0
xdut vdd_dut 0 ibias txd drv0 drv1 pe0 pe1 lpbk txp txn rxp rxn rxd monlvs
