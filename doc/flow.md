# slvs_bist in the stock OpenROAD flow

The self-test logic slvs_bist (rtl/, see notes-logic.md) is placed and routed by the stock OpenROAD flow scripts in $FLOW_HOME on the ihp-sg13g2 platform with the sg13g2_stdcell library. One netlist serves both link rates, because it is constrained at the 640 Mb/s bit period. The co-simulation wrapper slvs_bist_cosim is not part of the flow.

## Running the flow

Run `make flow`. It calls flow/run.sh, which empties build/flow, runs the flow to 6_final and then the platform's KLayout DRC on the final GDS. The flow's WORK_HOME is build/flow, so nothing is written under $FLOW_HOME. The target is remade whenever a file in flow/ or a design source in rtl/ is newer than the DRC database, and `make signoff` depends on it.

The flow runs with FLOW_THREADS threads, 4 by default. Use `make flow FLOW_THREADS=3` while simulations share the machine. The whole flow takes about 70 s of wall time and 1.5 CPU-minutes.

| File | Content |
|---|---|
| flow/config.mk | design configuration (DESIGN_CONFIG) |
| flow/slvs_bist.sdc | constraints |
| flow/make_tracks.tcl | routing tracks (MAKE_TRACKS) |
| flow/fastroute.tcl | global routing setup (FASTROUTE_TCL) |
| flow/run.sh | runs the flow and the DRC |

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog through Yosys's built-in read_slang |
| CORNERS | slow fast | repair against both Liberty corners |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.65 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree |
| BUFFER_PORTS_ARGS | -outputs | RXD is driven straight by the receiver's buffer, as in the link benches |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.02 ns, 0.02 ns | |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |

The 5 percent derate (set_timing_derate -early 0.95 and -late 1.05) is part of the SDC, so the flow repairs with it and the final SDC carries it.

## Constraints

CLK and CLK_RX both have a period of 1.5625 ns. CLK_RX is the tester's copy of CLK delayed by 1.06 ns at the pins through the channel at 640 Mb/s (0.01 ns in loopback), which is modelled as a waveform offset on a clock of its own (rising at 1.06 ns). The offset does not change any timed path, because the two domains share none. The two domains share no path inside the block, and the clocks are left related, so that a crossing added by mistake would be timed and show up. The period is written as `set clk_period 1.5625`, because the platform reads ABC's clock period from that line alone.

| Port | Direction | Constraint |
|---|---|---|
| CLK | input | clock, 1.5625 ns, 0.1 ns edges |
| CLK_RX | input | clock, 1.5625 ns, rising 1.06 ns after CLK, 0.1 ns edges |
| RST_N | input | false path, released through a synchroniser in each domain |
| RXD | input | 1.2605 ns late, 0.624 ns early, from CLK_RX at the input flip-flop's clock pin, 0.1 ns edge |
| TXD | output | 22 fF, between 0.15 ns and 0.50 ns after CLK at the TXD flip-flop's clock pin |
| ERR_COUNT[7:0], PASS | output | 20 fF, within one CLK_RX period |

The TXD load is the predriver's input inverter (ip/slvs_tx_predriver.sp) and its wiring. The inverter has 6 um of gate width at 0.13 um length, which is 9.1 fF at the 1.52 fF/um that the kit's Liberty gives sg13g2_inv_1 and sg13g2_inv_4. The drawn predriver's TXD net carries 7.7 fF of wiring in its extracted netlist, and the other 5 fF stand for the wire to the transmitter.

### RXD window

The RXD delays come from the sampling margins that the link benches measured around the CLK_RX edge at the checker's input flip-flop, with the whole pair extracted. The delays below take 0.612 ns of setup and 0.609 ns of hold. The link benches at 640 Mb/s leave at least 0.613 ns of setup (link_loopback_640, ss_hot) and 0.619 ns of hold (link_loopback_640, ff_hot), each mode at its own phase, so the constraints are slightly tighter than the link. The 320 Mb/s benches have larger margins on both sides (at least 0.86 ns each), so the 640 Mb/s window covers them.

The benches launched TXD from an ideal co-simulated flip-flop, 85 ps after their buffered CLK (bridge, co-simulation delay and half the DAC ramp), then through an sg13g2_buf_2 into the predriver. That buffer takes about 0.105 ns at the slow corner and 0.05 ns at the fast one, so the bench's launch is 0.19 ns and 0.135 ns. On the die TXD leaves its flip-flop through the clock-to-output delay instead, which the TXD output delays hold between 0.15 ns and 0.50 ns. RXD moves one for one with the TXD launch, so the difference is added to both RXD delays:

| Delay | Value |
|---|---|
| RXD late | 1.5625 − 0.612 + 0.50 − 0.19 = 1.2605 ns |
| RXD early | 0.609 + 0.15 − 0.135 = 0.624 ns |

Both delays are given from the clock pins of the two flip-flops (-reference_pin), so that the clock trees drop out of the link's budget as they do on the die. An input delay from the ideal CLK_RX edge would instead count the CLK_RX tree (about 0.4 ns at the slow corner) on the capture side only, and a delay of 0 there once made the flow insert a 0.6 ns hold buffer on RXD. The constraints take the CLK tree to match the CLK_RX tree, as the benches' clock buffers matched. In an earlier run CLK_RX reached the input flip-flop 0.06 to 0.10 ns after CLK reached the TXD flip-flop at the slow corner and about 0.04 ns after at the fast corner. That difference adds to the RXD setup slack and takes the same from the RXD hold slack. Check both latencies again after a change of floorplan.

The reference flip-flops are found by name (prbs_generator.state[6] and prbs_checker.received). The SDC stops the flow with an error if either is missing.

## Results

The last run is the one of the clean-clone CI run that preceded the README's results, after the RXD window and the TXD load were taken from the pair with the tapered predriver. It took 87 s of wall time, DRC included. The design holds 171 cells after synthesis (3788 um²), and the final core area is 4327 um² at 35 percent utilisation.

benches/logic_flow.py then printed these figures:

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slack_slow_ns | 0.0017 |
| hold_slack_slow_ns | 0.2788 |
| setup_slack_fast_ns | 0.1877 |
| hold_slack_fast_ns | 0.0389 |

The slow setup slack is set by the TXD clock-to-output against 0.50 ns, read with report_checks on a run of the same constraints. It fell from 0.017 to 0.002 ns when the TXD load grew from 10 to 22 fF with the tapered predriver's 6 um input. TXD and RXD share one budget, so a slower TXD launch can only be bought with RXD setup slack. The fast hold slack is set by the TXD clock-to-output at its lower bound (0.039 ns of slack).

The KLayout DRC of the final GDS reports 15 items, all of them global density and coverage rules (Activ, GatPoly, Metal1 to Metal5 and both top metals). These are judged on the whole die after its fill, and a block without fill always breaks them, so they are not counted as violations. Every other rule of the platform's deck is clean, and the detailed router finished with no violation.

## Sign-off bench

The bench logic_flow runs once (no_corners) after `make flow`. It fails with no figures when any of these holds:

- a final result (6_final.odb, .sdc, .spef, .v, .gds), the route or report log, the route DRC report or the DRC database is missing, or any but the route DRC report is empty,
- the oldest of them is not newer than every design source in rtl/ and every file in flow/,
- the route log has no final violation count, its count differs from the route DRC report's, or the DRC database cannot be read,
- OpenROAD fails, or a slack or the parasitic annotation is missing or unreadable.

The route violations printed are the detailed router's final count plus the DRC items outside the density rules. For each corner in turn, the bench runs OpenROAD with `read_db 6_final.odb`, read_liberty of that corner alone, `read_sdc 6_final.sdc`, `read_spef 6_final.spef`, the derate, and report_worst_slack -max and -min. The flow extracts one SPEF from its single RC model, and the bench reads it at both corners. Every driver must be annotated except the clock tree's dummy loads (clkload*), which drive no net. The OpenROAD logs and scripts are kept in $SIGNOFF_DIR (or --out).

## Failures met

### RXD delays from the ideal clock edge

The first constraints gave RXD and TXD their delays from the ideal CLK_RX and CLK edges. The clock trees then counted on one side of each path only, and the routed design missed setup by 0.20 ns at the slow corner and 0.23 ns at the fast corner. The delays are now given from the clock pins of the two flip-flops with -reference_pin, which matches the link benches, where both clocks came through equal kit buffers.

### Derate in one command

`set_timing_derate -early 0.95 -late 1.05` stops OpenSTA with STA-0110, because it takes one of the two options a command. The SDC and the bench's STA script give the early and the late derate in two commands.
