# monlvs

Monlvs is an SLVS transmitter and receiver pair for chip-to-chip links, in IHP SG13G2 on 1.2 V sg13_lv devices. The transmitter steers 2 mA through a 100 ohm line load, which gives plus or minus 200 mV around a 0.2 V common mode at 320 Mb/s. The receiver terminates the line on die and restores a CMOS bit. In loopback the transmitter drives the receiver's own termination through transmission gates, and an on-die PRBS7 generator and checker judge the stream at speed, so a digital tester reads only a pass pin and an error count.

```
 IBIAS --> slvs_bias --PBIAS, PCAS, VREF-------------------------+
                                                                  |
 TXD --> slvs_tx_predriver --DP/DN--> slvs_tx_driver ----------> TXP, TXN
                                       | VCMS    ^ NGATE          |
                                       v         |          slvs_loopback (LPBK)
                                      slvs_cmfb_ota <-- VREF      |
                                                                  |
 RXP, RXN --> slvs_rx_term --> slvs_rx_comp --> slvs_rx_buffer --> RXD

 CLK, CLK_RX, RST_N --> slvs_bist: PRBS7 generator --> TXD, RXD --> checker --> ERR_COUNT[7:0], PASS
```

The bridge's PMOS source is cascoded, and its gate line is held to VDD by 6.2 pF of MIM behind 100 kohm of rppd, so supply ripple reaches neither the source's gate-source voltage nor its drain. DRV[1:0] switches segments of the source at their cascode gates and sets the bridge current to (2 + DRV) x 0.5 mA, so you can trade amplitude for power on a short link or add margin on a long one. A 1/10 replica of the bridge, split into the same segments, with a load of rsil and rhigh in series (about 470 ohm a side), sets the common mode through a PMOS-input OTA against VREF, one cascoded unit of 50 uA into 4 kohm.

The transmitter's four drawn leaves take 21,573 um2 (slvs_tx_driver 5,798, slvs_cmfb_ota 5,470, slvs_bias 9,566 and slvs_tx_predriver 739, signoff's CELL.area_um2), against 22,500 um2 for the transmitter of the reference readout ASIC, because the MIMs lie over the devices.

## Results

The figures below come from `signoff run` of each configuration in signoff/ on 8 cores, on the circuits of this revision (SIGNOFF PASS for slvs_tx, slvs_rx and cm_loop_crossings, and SIGNOFF OPEN for monlvs, whose only failures are the rows of signoff/pending), at the worst of the four corners tt, ss_cold, ss_hot and ff_hot unless a row names its own. Every analog leaf is drawn, and every bench simulates it from its extracted netlist with the fingers folded and every wiring capacitance kept. signoff labels the rows of a configuration of kind models as met on the schematic, so the last column says which netlist each figure comes from. The logic's rows come from Icarus and from the stock OpenROAD flow, and they are judged once, which signoff lists at tt. The rows on DRV hold at every setting, and the specification's rows at DRV 2. The last six rows are the drawn transmitter and receiver alone and the common-mode loop at the crossings ff, wcs, 1.32 V, 0 C and ss, bcs, 1.08 V, 100 C, at DRV 2 and at every setting. The datasheet (doc/datasheet.md) gives the figures at each corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| transmitter differential amplitude into 100 ohm, both polarities, transistors | at least 150, at most 250 | 216.01 | mV | ff_hot | 200.58 | 216.01 | met | extracted transmitter |
| transmitter output common mode into 100 ohm, both polarities, transistors | at least 0.15, at most 0.25 | 0.21902 | V | ff_hot | 0.21327 | 0.21902 | met | extracted transmitter |
| phase margin of the replica common-mode loop, AC check, transistors | at least 55 | 73.95 | degree | tt | 73.95 | 84.878 | met | extracted transmitter |
| rejection of supply ripple at 10 MHz in the differential amplitude, transistors | at least 20 | 27.006 | dB | ss_hot | 27.006 | 31.215 | met | extracted transmitter |
| output common mode after a supply ramp from zero, start-up of the replica loop, transistors | at least 0.15, at most 0.25 | 0.21601 | V | ff_hot | 0.20178 | 0.21601 | met | extracted transmitter |
| receiver input offset with no trim, mean plus and minus three sigma over fixed-seed mismatch at input common modes of 0.15, 0.2 and 0.25 V (the deck's vcm), the transmitter's common-mode window, transistors | at least -30, at most 30 | 21.695 | mV | ff_hot vcm=0.15, 3sigma of 50 samples | -18.568 | 21.695 | met | extracted receiver |
| PRBS7 errors through the channel model at 320 Mb/s, typical corner, transistors | at most 0 | 0 |  | tt | 0 | 0 | met | extracted pair |
| PRBS7 errors through the channel model at 320 Mb/s, transistors | at most 0 | 0 |  | tt | 0 | 0 | met | extracted pair |
| PRBS7 bits compared through the channel model, transistors | at least 150 | 173 |  | tt | 173 | 173 | met | extracted pair |
| PRBS7 errors in loopback at 320 Mb/s, transistors | at most 0 | 0 |  | tt | 0 | 0 | met | extracted pair |
| PRBS7 bits compared in loopback, transistors | at least 150 | 173 |  | tt | 173 | 173 | met | extracted pair |
| receiver eye width through the channel model at 320 Mb/s, transistors | at least 0.6 | 0.97949 | UI | ss_cold | 0.97949 | 0.99463 | met | extracted pair |
| power of the pair at 320 Mb/s, transistors | at most 8 | 3.6492 | mW | tt | 3.6492 | 3.6492 | met | extracted pair |
| PRBS7 errors through the channel model at 640 Mb/s, transistors | at most 0 | 0 |  | tt | 0 | 0 | met (stretch) | extracted pair |
| difference between the model's and the transistors' eye width through the channel, model | at most 0.1 | 0.002548 | UI | ss_hot | 0.00098 | 0.002548 | met | model and extracted pair |
| failed checks of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| outputs left unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| routing and DRC violations of the logic after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met | routed netlist |
| setup slack at the slow Liberty corner with a 5 percent derate | at least 0 | 0.0017 | ns | tt | 0.0017 | 0.0017 | met | routed netlist |
| hold slack at the slow Liberty corner with a 5 percent derate | at least 0 | 0.2788 | ns | tt | 0.2788 | 0.2788 | met | routed netlist |
| setup slack at the fast Liberty corner with a 5 percent derate | at least 0 | 0.1877 | ns | tt | 0.1877 | 0.1877 | met | routed netlist |
| hold slack at the fast Liberty corner with a 5 percent derate | at least 0 | 0.0389 | ns | tt | 0.0389 | 0.0389 | met | routed netlist |
| low-frequency gain of the replica common-mode loop, which holds the static common-mode error under 10 mV, transistors | at least 20 | 35.264 | dB | ff_hot | 35.264 | 45.392 | met | extracted transmitter |
| differential amplitude at DRV 0, 1 and 3 against (2 + DRV) x 50 mV, both polarities, into the pads and 100 ohm, transistors | at least -25, at most 25 | 8.3411 | % | ff_hot | 0.3542 | 8.3411 | met | extracted transmitter |
| amplitude at DRV 0, 1 and 3 over the amplitude at DRV 2, against (2 + DRV) / 4, both polarities, transistors | at least -5, at most 5 | -0.51471 | % | ss_hot | -0.51471 | 0.0085732 | met | extracted transmitter |
| static common mode at every DRV setting, both polarities, transistors | at least 0.15, at most 0.25 | 0.22568 | V | ff_hot | 0.20676 | 0.22568 | met | extracted transmitter |
| drains of the bridge sink and of its replica at every DRV setting, which keep the sink and the loop's gain out of deep triode, transistors | at least 25 | 47.764 | mV | ss_hot | 47.764 | 72.998 | met | extracted transmitter |
| phase margin of the replica common-mode loop at every DRV setting, transistors | at least 55 | 71.972 | degree | ss_cold drv=0 | 71.972 | 87.946 | met | extracted transmitter |
| low-frequency gain of the replica common-mode loop at every DRV setting, transistors | at least 20 | 27.313 | dB | ff_hot drv=0 | 27.313 | 45.827 | met | extracted transmitter |
| TXD to pin delay of the transmitter into the pads and 100 ohm, TXD from a kit sg13g2_buf_4, TXD at half the supply to the pins' differential zero crossing, worst single edge, transistors | at most 300 | 282.75 | ps | ss_cold | 131.41 | 282.75 | met | extracted transmitter |
| mean rising less mean falling TXD to pin delay of the transmitter, the duty-cycle distortion it adds, transistors | at least -30, at most 30 | 2.5278 | ps | ff_hot | -2.4922 | 2.5278 | met | extracted transmitter |
| comparator tail beyond saturation over input common modes of 0.15 to 0.35 V, transistors | at least 50 | 73.218 | mV | ss_cold | 73.218 | 423.4 | met | extracted receiver |
| settled differential level at the receiver pins through the channel model, the specification's amplitude window, transistors | at least 150, at most 250 | 227.32 | mV | ss_hot | 176.15 | 227.32 | met | extracted pair |
| differential resistance of the receiver termination at 2 mA of either polarity, against the specification's 150 to 250 mV amplitude window divided by the nominal 2 mA, kit resistors | at least 75, at most 125 | 80.953 | ohm | ff_hot | 80.953 | 114.03 | met (stretch) | extracted termination |
| least setup or hold margin of RXD about the checker's clock through the channel model at 320 Mb/s, at the datasheet's CLK_RX phase, transistors | at least 0.3 | 0.8782 | ns | ss_hot | 0.8782 | 1.1819 | met | extracted pair |
| least setup or hold margin of RXD about the checker's clock in loopback at 320 Mb/s, at the same CLK_RX phase, transistors | at least 0.3 | 0.8744 | ns | ff_hot | 0.8744 | 1.1524 | met | extracted pair |
| least setup or hold margin of RXD about the checker's clock through the channel model at 640 Mb/s, at the datasheet's CLK_RX phase for that rate, transistors | at least 0.3 | 0.6195 | ns | ff_hot | 0.6195 | 0.68929 | met | extracted pair |
| least setup or hold margin of RXD in loopback at 640 Mb/s, with zero errors over at least 150 bits, at the datasheet's loopback phase for that rate, transistors | at least 0.3 | 0.61274 | ns | ss_hot | 0.61274 | 0.69789 | met | extracted pair |
| pin to RXD delay of the comparator and buffer through the channel model, worst rising and worst falling edge, against the 300 ps of the timing budget, transistors | at most 300 | 410 | ps | ss_hot | 307.1 | 410 | missed (stretch) | extracted receiver |
| mean rising less mean falling pin to RXD delay through the channel model, against the 50 ps of the timing budget, transistors | at least -50, at most 50 | -38.072 | ps | ss_cold | -38.072 | 13.815 | met | extracted receiver |
| supply current of the comparator averaged over a PRBS stream at 320 Mb/s, against its 0.5 mA budget, transistors | at most 500 | 457.89 | uA | tt | 457.89 | 457.89 | met | extracted receiver |
| differential amplitude into 100 ohm of the drawn transmitter alone, both polarities, extracted | at least 150, at most 250 | 216.01 | mV | ff_hot | 200.58 | 216.01 | met | extracted transmitter |
| input offset of the drawn receiver with no trim, mean plus and minus three sigma over fixed-seed mismatch at input common modes of 0.15, 0.2 and 0.25 V (the deck's vcm), the transmitter's common-mode window, extracted | at least -30, at most 30 | 21.695 | mV | ff_hot vcm=0.15, 3sigma of 50 samples | -18.568 | 21.695 | met | extracted receiver |
| phase margin of the replica common-mode loop at the crossings where the replica's gain is highest and lowest, transistors | at least 55 | 64.477 | degree | ff_wcs_cold | 64.477 | 85.818 | met | extracted transmitter |
| low-frequency gain of the replica common-mode loop at the same crossings, which holds the static common-mode error under 10 mV, transistors | at least 20 | 35.053 | dB | ss_bcs_hot | 35.053 | 49.701 | met | extracted transmitter |
| phase margin of the replica common-mode loop at every DRV setting at the same crossings, transistors | at least 55 | 64.477 | degree | ff_wcs_cold drv=2 | 64.477 | 87.479 | met | extracted transmitter |
| low-frequency gain of the replica common-mode loop at every DRV setting at the same crossings, transistors | at least 20 | 32.78 | dB | ss_bcs_hot drv=3 | 32.78 | 49.701 | met | extracted transmitter |

The TXD to pin delay is timed from TXD's crossing of half the supply, so it depends on TXD's edge. The bench drives TXD from a kit sg13g2_buf_4 fed with 50 ps edges, and a weaker driver, such as a flip-flop that drives TXD directly, adds delay.

Every row of the specification is met. signoff/pending, which CI prints, lists the rows of transition pre-emphasis that are still open: the boost bridge and its pulse path are not yet in the product, so PE does nothing, tx_emphasis is not in the project, the gain of the eye at 1.28 Gb/s through the long channel is zero and the model prints no long-channel figure yet. The long channel's loss and its link at 640 Mb/s at PE 0 (long_640_errors, long_640_bits and long_640_eye) are met. The stretch row on the receiver's pin to RXD delay is printed as missed (410 ps at ss_hot against the 300 ps of the timing budget), after three recorded redesigns of the comparator (doc/notes-receiver.md).

The receiver's offset rows (rx_offset, and rx_offset_drawn on the drawn receiver alone, which gives the same figures) hold at every corner and at input common modes of 0.15, 0.2 and 0.25 V, the span of a transmitter that meets the specification's common-mode window. Each cell gives mean less three sigma to mean plus three sigma over 50 fixed-seed samples, in mV, extracted:

| Corner | 0.15 V | 0.2 V | 0.25 V |
|---|---|---|---|
| tt | -13.0 to 11.8 | -12.6 to 11.5 | -12.3 to 11.3 |
| ss_cold | -18.6 to 5.2 | -18.0 to 5.2 | -17.6 to 5.2 |
| ss_hot | -18.1 to 6.9 | -17.2 to 6.7 | -16.7 to 6.6 |
| ff_hot | -5.8 to 21.7 | -5.5 to 20.2 | -5.4 to 19.6 |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) | the only supply |
| IBIAS | input | 50 uA drawn out of the pin, pin near VDD - 0.6 V | reference current |
| TXD | input | CMOS | bit to send |
| DRV0, DRV1 | input | CMOS, static | drive setting DRV[1:0]: the bridge current is (2 + DRV) x 0.5 mA, and DRV = 2 (DRV1 high, DRV0 low) gives the specification's 2 mA |
| PE0, PE1 | input | CMOS, static | pre-emphasis setting PE[1:0], reserved: the transmitter does not connect these pins yet, so tie them low |
| LPBK | input | CMOS | 1 connects TXP to RXP and TXN to RXN |
| TXP, TXN | output | SLVS | transmitter pins |
| RXP, RXN | input | SLVS | receiver pins, 94 ohm on die at typical (81 to 114 ohm over the corners) |
| RXD | output | CMOS | received bit, high when RXP is above RXN |

During loopback the four link pins must be off the probe card or disconnected by relays, because a 50 ohm tester line on them takes most of the current (doc/crossings.rst). RST_N of the self-test logic must be pulsed after LPBK changes, low for at least two periods of each clock and for at least as many periods as the link's latency in bits.

The self-test logic samples RXD on CLK_RX, a copy of CLK that the tester delays. At 320 Mb/s one delay of 2.88 ns serves loopback and a channel alike, and keeps the sampling instant at least 0.86 ns clear of RXD's crossings at every corner. At 640 Mb/s the two modes' crossings overlap, so the delay is 1.06 ns through the channel model and 0.01 ns in loopback, each with at least 0.6 ns of setup and hold at every corner. The link benches measured these margins with TXD launched 0.19 ns after CLK at the slow corners (0.135 ns at the fast one), through a kit buffer from an ideal flip-flop. On the die TXD leaves its flip-flop and output buffer up to 0.50 ns after CLK, and RXD moves one for one with the launch, so a later launch takes as much from the setup margin and adds it to the hold margin. At the slow corners a launch at 0.50 ns takes 0.31 ns, which leaves at least 0.57 ns of setup at 320 Mb/s and 0.30 ns at 640 Mb/s (doc/flow.md, section RXD window).

## Use

On a machine with the IHP SG13G2 PDK under PDK_ROOT, ngspice 45, Icarus Verilog, OpenVAF, Yosys, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, KLayout with its Python module ($PYTHON_EXE), Magic, Netgen and signoff:

```
make layout           # draw the transmitter's and the receiver's leaves into build/gds
make extracted        # extract them and fold their fingers into build/folded
make link             # the typical link through the channel: errors, bits, eye width and power
make test             # pytest, then signoff run on each configuration in signoff/
make crossings        # block benches at the crossings of the ranges, outside CI
make loopback-probed  # loopback with a tester line on each link pin, outside CI
make logic-bench      # the self-checking logic bench and reset test in Icarus
make flow             # slvs_bist through the stock OpenROAD flow into build/flow
make model            # the Verilog-A model compiled by OpenVAF into build/model
make misuse           # the loopback test misused on purpose, outside CI (doc/misuse-runs.rst)
make datasheet        # the datasheet's curves and noise estimate, outside CI (installs matplotlib)
make ibias-sweep      # tx_dc with IBIAS at 40 to 60 uA at the four corners, outside CI (doc/ibias-sweep-runs.rst)
```

`make link` takes about four minutes and `make test` about 25 minutes on 8 cores. CI runs `.ci/run`, which installs what it uses and calls `make test`.

The project needs the sign-off tool `signoff`, which is installed on the machine and not part of this repository. It runs every bench at every corner and mismatch sample and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Layout of the repository

| Folder | Content |
|---|---|
| ip/ | one SPICE subcircuit a block, the parents slvs_tx, slvs_rx and monlvs only connect leaves |
| layout/ | the two klayout.db scripts that draw the transmitter's and the receiver's leaves, their render script and the finger folding |
| rtl/ | slvs_bist in SystemVerilog |
| tb/ | the self-checking logic testbench and the reset test |
| flow/ | the stock OpenROAD flow's configuration, constraints and run script for slvs_bist |
| model/ | the Verilog-A model of the transmitter and the receiver |
| mk/ | make targets of the logic, the flow and the model |
| benches/ | ngspice decks, the channel model and the co-simulation harness |
| monlvs/ | the link measurement in Python |
| tests/ | pytest tests, their cases in tests/cases, planted faults in tests/faults |
| signoff/ | the configurations (monlvs, the drawn transmitter slvs_tx, the drawn receiver slvs_rx, the loop's crossings), the locked limits and the pending list |
| doc/ | the datasheet (doc/datasheet.md) and its curves, design review, design notes, recorded runs |
