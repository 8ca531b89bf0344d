# Monlvs datasheet

Monlvs is an SLVS transmitter and receiver pair for chip-to-chip links in IHP SG13G2, built on 1.2 V sg13_lv devices and the kit's own resistors and MIM capacitors. The transmitter steers 2 mA through the 100 ohm line load, which gives plus or minus 200 mV around a 0.2 V common mode at 320 Mb/s. The receiver terminates the line on die and restores a CMOS bit. A loopback mode connects the transmitter to the receiver's own termination through transmission gates, and an on-die PRBS7 generator and checker (slvs_bist) judge the stream at speed, so you can test the link with a digital tester that reads only a pass pin and an error count.

## Block diagram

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

The transmitter is an NMOS H-bridge fed by a cascoded PMOS current source of 40 units of 50 uA, mirrored from IBIAS, that returns through an NMOS sink in triode. A 1/10 replica of the bridge and sink, loaded by 2 x 500 ohm of rsil, sets the common mode. A PMOS-input five-transistor OTA compares the replica's midpoint with VREF (one cascoded unit into 4 kohm of rppd) and drives the gates of both sinks. The source's gate line is held to VDD by 6.2 pF of MIM behind 100 kohm of rppd, so supply ripple reaches neither the source's gate-source voltage nor its drain.

The receiver terminates each leg with 24 ohm of rsil in series with 22.9 ohm of rhigh, which keeps the termination's temperature coefficient low. A PMOS-input comparator, its input pair in its own n-well, loads the pair with NMOS diodes and copies both currents to a rail-to-rail output, which one CMOS inverter buffers. Its tail is biased at a quarter of the unit's current density, so the pair can be small and still leave the tail in saturation at an input common mode of 0.35 V.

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
| RXP, RXN | input | SLVS | receiver pins, terminated on die |
| RXD | output | CMOS | received bit, high when RXP is above RXN |

The self-test logic slvs_bist has these ports:

| Port | Direction | Function |
|---|---|---|
| CLK | input | generator clock, one bit a period |
| CLK_RX | input | checker clock, a copy of CLK delayed by the tester (see below) |
| RST_N | input | active low, asserts at once and releases after two edges of each clock |
| TXD | output | PRBS7 of x^7 + x^6 + 1, to the pair's TXD during the test |
| RXD | input | from the pair's RXD |
| ERR_COUNT[7:0] | output | errors since reset, saturates at 255 |
| PASS | output | high once 150 bits and 60 transitions were checked with no error |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 100 | C |
| IBIAS, drawn out of the pin | 40 | 50 | 55 | uA |
| IBIAS source resistance | 1 | | | Mohm |
| DRV[1:0], static, changed only while the link is idle | 0 | 2 | 3 | |
| Bit rate | | 320 | 640 (stretch) | Mb/s |
| CLK_RX delay after CLK, 320 Mb/s, both modes | | 2.88 | | ns |
| CLK_RX delay after CLK, 640 Mb/s, through a channel | | 1.06 | | ns |
| CLK_RX delay after CLK, 640 Mb/s, loopback | | 0.01 | | ns |
| TXD of slvs_bist after CLK, the logic's output budget | 0.15 | | 0.50 | ns |

The benches feed VDD through 0.5 ohm and 1 nH with 100 pF of decoupling at the pins, and IBIAS from an NMOS mirror with 1 Mohm and 1.5 pF beside it. The channel model is a pad of 0.5 pF, a 1.5 nH bond wire and 0.3 pF of package at each end of a 15 cm, 50 ohm trace of 1 ns.

The checker samples RXD on the rising edge of CLK_RX. At 320 Mb/s one setting, 2.88 ns, serves both modes and keeps the sampling instant at least 0.86 ns clear of RXD's crossings at every corner. At 640 Mb/s the crossings of the two modes overlap, because the channel's flight time of about 1.1 ns moves them by most of a bit, so you must set CLK_RX to 1.06 ns through a channel like the model's and to 0.01 ns in loopback. Each setting keeps at least 0.3 ns of setup and hold at every corner (link_margin rows). The link benches launch TXD 0.19 ns after CLK at the slow corners and 0.135 ns at the fast one, through a kit buffer from an ideal flip-flop, and every sampling margin in this datasheet holds for that launch. On the die TXD leaves its flip-flop and output buffer up to 0.50 ns after CLK. RXD moves one for one with the launch, so a later launch takes as much from the setup margin and adds it to the hold margin. At the slow corners a launch at 0.50 ns takes 0.31 ns, which leaves at least 0.57 ns of setup at 320 Mb/s and 0.30 ns at 640 Mb/s. For another channel, set CLK_RX so that the sampling instant falls 0.6 ns after the latest RXD crossing, because the checker's input flip-flop and the TXD output budget take about 0.57 ns of setup.

VREF is one cascoded unit of IBIAS into 4 kohm of rppd, so the output common mode follows IBIAS, and Vod follows it as well because the bridge current is 40 units of IBIAS. Both stay in their windows at every corner for IBIAS from 40 to 55 uA. At 60 uA Vod exceeds 250 mV at ff_hot and the common mode exceeds 0.25 V at every corner, and currents below 40 uA were not run. If you make IBIAS on the same die as a bandgap voltage across an rppd resistor, the resistor's spread cancels in VREF, which then follows the bandgap voltage alone. The figures below come from the `make ibias-sweep` run of 2026-12-23 on the extracted transmitter, recorded in doc/ibias-sweep-runs.rst.

| IBIAS (uA) | Vod over the four corners (mV) | Common mode over the four corners (V) | Both windows at every corner |
|---|---|---|---|
| 40 | 162.7 to 176.0 | 0.173 to 0.178 | held |
| 45 | 181.7 to 196.1 | 0.193 to 0.199 | held |
| 50 | 200.6 to 216.0 | 0.213 to 0.219 | held |
| 55 | 219.3 to 235.9 | 0.233 to 0.239 | held |
| 60 | 236.2 to 255.7 | 0.254 to 0.262 | missed |

## Performance

Every figure below comes from `signoff run` of each configuration in signoff/ on 8 cores, on the circuits of this revision (SIGNOFF PASS for slvs_tx, slvs_rx and cm_loop_crossings, and SIGNOFF OPEN for monlvs, whose only failures are the open rows of pre-emphasis), at the worst of the four corners unless the row says otherwise. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs passives), ss_hot (ss, 1.08 V, 100 C, wcs) and ff_hot (ff, 1.32 V, 100 C, bcs). Every analog leaf is simulated from its extracted layout with every wiring capacitance kept. The logic comes from its RTL and from the stock flow's routed netlist.

| Figure | Limit | Worst | Corner | Range over the corners | Source |
|---|---|---|---|---|---|
| Vod into 100 ohm, both polarities | 150 to 250 mV | 216.0 mV | ff_hot | 200.6 to 216.0 mV | extracted transmitter |
| Common mode into 100 ohm | 0.15 to 0.25 V | 0.219 V | ff_hot | 0.213 to 0.219 V | extracted transmitter |
| Common-mode loop phase margin | at least 55 degrees | 74.0 degrees | tt | 74.0 to 84.9 degrees | extracted transmitter |
| Common-mode loop gain | at least 20 dB | 35.3 dB | ff_hot | 35.3 to 45.4 dB | extracted transmitter |
| PSRR of Vod at 10 MHz | at least 20 dB | 27.0 dB | ss_hot | 27.0 to 31.2 dB | extracted transmitter |
| Common mode after a supply ramp from zero | 0.15 to 0.25 V | 0.216 V | ff_hot | 0.202 to 0.216 V | extracted transmitter |
| Vod at DRV 0, 1 and 3 against (2 + DRV) x 50 mV | within 25 % | 8.34 % | ff_hot | 0.35 to 8.34 % | extracted transmitter |
| Vod at DRV 0, 1 and 3 over Vod at DRV 2, against (2 + DRV) / 4 | within 5 % | -0.51 % | ss_hot | -0.51 to 0.01 % | extracted transmitter |
| Common mode at every DRV setting | 0.15 to 0.25 V | 0.226 V | ff_hot | 0.207 to 0.226 V | extracted transmitter |
| Drains of the sink and its replica at every DRV setting | at least 25 mV | 47.8 mV | ss_hot | 47.8 to 73.0 mV | extracted transmitter |
| Common-mode loop phase margin at every DRV setting | at least 55 degrees | 72.0 degrees | ss_cold, DRV 0 | 72.0 to 87.9 degrees | extracted transmitter |
| Common-mode loop gain at every DRV setting | at least 20 dB | 27.3 dB | ff_hot, DRV 0 | 27.3 to 45.8 dB | extracted transmitter |
| TXD to pin delay, worst edge, TXD from a sg13g2_buf_4 | at most 300 ps | 283 ps | ss_cold | 131 to 283 ps | extracted transmitter |
| Rising less falling TXD to pin delay | within 30 ps | 2.5 ps | ff_hot | -2.5 to 2.5 ps | extracted transmitter |
| Receiver offset, mean ± 3 sigma of 50 samples, input common mode 0.15 to 0.25 V | within 30 mV | 21.7 mV | ff_hot, 0.15 V common mode | -18.6 to 21.7 mV | extracted receiver |
| Comparator tail beyond saturation, 0.15 to 0.35 V common mode | at least 50 mV | 73.2 mV | ss_cold | 73.2 to 423.3 mV | extracted receiver |
| PRBS7 errors through the channel, 320 Mb/s | 0 | 0 | every corner |  | extracted pair |
| PRBS7 bits compared through the channel | at least 150 | 173 | every corner |  | extracted pair |
| PRBS7 errors in loopback, 320 Mb/s | 0 | 0 | every corner |  | extracted pair |
| PRBS7 bits compared in loopback | at least 150 | 173 | every corner |  | extracted pair |
| Eye width at RXD through the channel, 320 Mb/s | at least 0.6 UI | 0.979 UI | ss_cold | 0.979 to 0.995 UI | extracted pair |
| Settled level at the receiver pins through the channel | 150 to 250 mV | 227.3 mV | ss_hot | 176.1 to 227.3 mV | extracted pair |
| Power of the pair, 320 Mb/s | at most 8 mW | 3.65 mW | tt |  | extracted pair |
| Model against transistors, eye width through the channel | within 0.1 UI | 0.003 UI | ss_hot | 0.001 to 0.003 UI | model and extracted pair |
| PRBS7 errors through the channel, 640 Mb/s (stretch) | 0 | 0 | every corner |  | extracted pair |
| Least sampling margin, 320 Mb/s through the channel | at least 0.3 ns | 0.878 ns | ss_hot | 0.878 to 1.182 ns | extracted pair |
| Least sampling margin, 320 Mb/s in loopback | at least 0.3 ns | 0.874 ns | ff_hot | 0.874 to 1.152 ns | extracted pair |
| Least sampling margin, 640 Mb/s through the channel | at least 0.3 ns | 0.620 ns | ff_hot | 0.620 to 0.689 ns | extracted pair |
| Least sampling margin, 640 Mb/s in loopback | at least 0.3 ns | 0.613 ns | ss_hot | 0.613 to 0.698 ns | extracted pair |
| Termination, 2 mA of either polarity (stretch) | 75 to 125 ohm | 81.0 ohm | ff_hot | 81.0 to 114.0 ohm | extracted termination |
| Pin to RXD delay through the channel (stretch, missed) | at most 300 ps | 410 ps | ss_hot | 307 to 410 ps | extracted receiver |
| Rising less falling pin to RXD delay | within 50 ps | -38.1 ps | ss_cold | -38.1 to 13.8 ps | extracted receiver |
| Comparator supply current, PRBS average | at most 500 uA | 458 uA | tt |  | extracted receiver |
| Common-mode loop phase margin at the crossings, every DRV setting | at least 55 degrees | 64.5 degrees | ff, wcs, 1.32 V, 0 C, DRV 2 | 64.5 to 87.5 degrees | extracted transmitter |
| Common-mode loop gain at the crossings, every DRV setting | at least 20 dB | 32.8 dB | ss, bcs, 1.08 V, 100 C, DRV 3 | 32.8 to 49.7 dB | extracted transmitter |

The TXD to pin delay is timed from TXD's crossing of half the supply, so it depends on TXD's edge. The bench drives TXD from a kit sg13g2_buf_4 fed with 50 ps edges, and a weaker driver, such as a flip-flop that drives TXD directly, adds delay.

The pin to RXD delay misses the architecture's timing budget for the receiver, not a limit of the specification, so you must budget the receiver at 0.42 ns at the slow corners. The comparator's current row holds at tt. Over the corners the comparator draws 0.38 mA (ss_cold) to 0.55 mA (ff_hot), because its tail bias and its output stage draw more at 1.32 V.

| Corner | Pin to RXD, mean rising and falling (ps) | Worst edge (ps) | Comparator current (mA) |
|---|---|---|---|
| tt | 309, 323 | 330 | 0.458 |
| ss_cold | 345, 383 | 392 | 0.383 |
| ss_hot | 374, 402 | 410 | 0.402 |
| ff_hot | 314, 300 | 319 | 0.546 |

The receiver's offset holds over the input common modes that a transmitter within the specification's 0.15 to 0.25 V window can give. Its systematic part grows with the supply, so the worst case is ff_hot at 1.32 V and 0.15 V.

| Corner | Input common mode (V) | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | 0.15 | -0.6 | 4.14 | -13.0 | 11.8 |
| tt | 0.2 | -0.5 | 4.01 | -12.6 | 11.5 |
| tt | 0.25 | -0.5 | 3.94 | -12.3 | 11.3 |
| ss_cold | 0.15 | -6.7 | 3.97 | -18.6 | 5.2 |
| ss_cold | 0.2 | -6.4 | 3.87 | -18.0 | 5.2 |
| ss_cold | 0.25 | -6.2 | 3.80 | -17.6 | 5.2 |
| ss_hot | 0.15 | -5.6 | 4.17 | -18.1 | 6.9 |
| ss_hot | 0.2 | -5.2 | 3.97 | -17.2 | 6.7 |
| ss_hot | 0.25 | -5.0 | 3.88 | -16.7 | 6.6 |
| ff_hot | 0.15 | 7.9 | 4.59 | -5.8 | 21.7 |
| ff_hot | 0.2 | 7.3 | 4.29 | -5.5 | 20.2 |
| ff_hot | 0.25 | 7.1 | 4.16 | -5.4 | 19.6 |

Latency and sampling margins of the link at each corner, as the link measurement found them at the CLK_RX settings above and the bench's TXD launch (see the operating conditions). A later launch on the die takes as much from each setup margin. The setup margin is the time that RXD was settled before the CLK_RX edge at the checker's input flip-flop, and the hold margin the time that it stayed after.

| Corner | Through the channel, 320 Mb/s: latency, setup, hold | Loopback, 320 Mb/s | Through the channel, 640 Mb/s | Loopback, 640 Mb/s |
|---|---|---|---|---|
| tt | 1 bit, 1.093 ns, 1.996 ns | 1 bit, 2.141 ns, 0.952 ns | 1 bit, 0.834 ns, 0.689 ns | 1 bit, 0.836 ns, 0.698 ns |
| ss_cold | 1 bit, 0.896 ns, 2.165 ns | 1 bit, 1.934 ns, 1.127 ns | 1 bit, 0.640 ns, 0.855 ns | 1 bit, 0.626 ns, 0.870 ns |
| ss_hot | 1 bit, 0.878 ns, 2.196 ns | 1 bit, 1.920 ns, 1.152 ns | 1 bit, 0.621 ns, 0.883 ns | 1 bit, 0.613 ns, 0.899 ns |
| ff_hot | 1 bit, 1.182 ns, 1.926 ns | 1 bit, 2.235 ns, 0.874 ns | 1 bit, 0.920 ns, 0.619 ns | 1 bit, 0.926 ns, 0.619 ns |

## Termination and levels at the receiver

| Corner | Termination (ohm) | Settled level at the receiver pins (mV) | Common mode at the transmitter pins, peak to peak (mV) |
|---|---|---|---|
| tt | 93.8 | 195.7 and 196.3 | 49.4 |
| ss_cold | 109.5 | 218.0 and 218.5 | 42.2 |
| ss_hot | 114.0 | 226.7 and 227.3 | 48.9 |
| ff_hot | 81.0 | 176.1 and 176.5 | 73.4 |

The two levels are those of the two polarities. The termination is rsil in series with rhigh, so its spread over the corners follows the kit's sheet resistances and rsil's +3100 ppm/K. At ss_cold rsil is 45.5 percent of it.

The settled level is taken after the channel's ringing has decayed. With the ringing, the differential peak at the receiver pins reaches 282 mV at ff_hot, 295 mV at tt, 308 mV at ss_cold and 314 mV at ss_hot, because the tapered predriver switches the bridge faster than the first one did. The common mode at the transmitter pins moves with the data (the last column above) between 0.183 V (ff_hot) and 0.256 V (ff_hot). At ff_hot it spends 0.85 ns of the run above the static 0.25 V window, in 33 spikes of at most 43 ps at the edges, and at the other corners it stays between 0.197 and 0.247 V. At the receiver pins the common mode stays between 0.199 and 0.244 V at every corner. A receiver that you connect to Monlvs must accept those spikes. These peaks were read from the link_channel waveforms of an earlier run with the same transmitter, channel and termination, from 8 UI after the release of RST_N to the end.

## Curves

The curves come from `make datasheet`, which runs the benches through `signoff sim` on the extracted pair. Its figures are in the datasheet runs table (datasheet-runs.md beside this file).

![Eye through the channel](plots/eye.png)

The eye at the receiver pins and at RXD through the channel at 320 Mb/s, at tt and at ss_hot (the slowest corner for the receiver), folded over two UI after each CLK edge.

![Vod and common mode](plots/tx_levels.png)

Vod and common mode into 100 ohm at each corner, both polarities, from tx_dc.

![Drive setting](plots/tx_drive.png)

Vod into 100 ohm and the common mode at each DRV setting and corner, from tx_drive, with the (2 + DRV) x 50 mV target and its 25 percent window shaded. Vod follows (2 + DRV) / 4 of its DRV 2 value within 0.52 percent at every corner, and the common mode stays between 0.207 and 0.226 V. The transmitter's static supply current, with TXD held and the bias included, is:

| DRV | Bridge current (mA) | tt (mW) | ss_cold (mW) | ss_hot (mW) | ff_hot (mW) |
|---|---|---|---|---|---|
| 0 | 1.0 | 1.66 | 1.42 | 1.43 | 1.89 |
| 1 | 1.5 | 2.36 | 2.03 | 2.04 | 2.68 |
| 2 | 2.0 | 3.05 | 2.63 | 2.64 | 3.47 |
| 3 | 2.5 | 3.74 | 3.22 | 3.24 | 4.26 |

The supply rejection of Vod at tt is 37.4 dB at 10 MHz at DRV 0 and 27.5 dB at DRV 3 (30.2 dB at DRV 2), and its least value from 1 MHz to 1 GHz is 18.8 and 14.1 dB. DRV is a static setting: change it only while the link is idle, and allow 3 us before data. A step of one setting up kicks the bias lines, so the common mode at the pins moves by up to 120 mV, and it is back within 1 mV of its static value 2.1 us later (tt, extracted). A change from 0 to 2 kicks it further, and a change down takes longer to settle. The specification's rows are held at DRV 2. At DRV 0 and 1 the settled level at the receiver pins (about 1 and 1.5 mA into the 81 to 114 ohm termination) falls below the specification's 150 mV, and the link benches were not run at those settings.

![PSRR](plots/tx_psrr.png)

Rejection of supply ripple in Vod from 1 MHz to 1 GHz. It is at least 27.0 dB at 10 MHz and falls to 13 to 16 dB at 1 GHz, where the bridge's capacitances carry the ripple past the cascode.

![Common-mode loop](plots/cm_loop.png)

Gain and phase of the replica common-mode loop, broken at NGATE. The phase margin is at least 74 degrees and the low-frequency gain at least 35.3 dB.

![Offset](plots/rx_offset.png)

Receiver input offset over 50 fixed-seed mismatch samples at tt with a 0.2 V input common mode, and at ff_hot with 0.15 V, the worst case.

![Drawn transmitter](slvs_tx_layout.png)

The drawn transmitter, from the left: slvs_tx_driver, slvs_cmfb_ota, slvs_bias and slvs_tx_predriver.

![Drawn receiver](slvs_rx_layout.png)

The drawn receiver, from the left: slvs_rx_term, slvs_loopback, slvs_rx_comp and slvs_rx_buffer.

## Noise

ngspice has no periodic noise analysis and its devices make no noise in a transient run, so the receiver's noise is an estimate. rx_noise biases the receiver at its trip point from a 2 x 50 ohm source, runs .noise at the comparator's output from 1 kHz to 100 GHz, and refers the integrated output noise to the pins by the comparator's low-frequency gain. The random jitter is that input noise divided by the slope of RXP - RXN at its crossings through the channel. The figures come from the same `make datasheet` run as the curves.

| Corner | Input-referred noise (uV rms) | Comparator gain (dB) | Comparator bandwidth (MHz) |
|---|---|---|---|
| tt | 154 | 24.7 | 130 |
| ss_cold | 162 | 24.6 | 123 |
| ss_hot | 196 | 23.4 | 123 |
| ff_hot | 173 | 24.4 | 142 |

Through the channel, RXP - RXN crosses zero at a median slope of 1.41 mV/ps at tt and 1.57 mV/ps at ss_hot, so the receiver's noise adds about 109 fs rms of random jitter at tt and 125 fs rms at ss_hot. The comparator's small mirror devices and wide bandwidth give it about three times the noise of the first comparator (48 to 68 uV rms), and the jitter is still four orders of magnitude below the UI. The eye is set by the data-dependent delay of the comparator, not by noise. Note that these are estimates from small-signal noise at the trip point and say nothing about the supply noise of neighbouring logic.

## Power and area

The pair takes 3.65 mW at tt, 1.2 V and 320 Mb/s through the channel at DRV 2, from VDD alone and without the bench's clock and logic buffers. It takes 3.08 mW at ss_cold, 3.11 mW at ss_hot and 4.26 mW at ff_hot. The drive curves above give the transmitter's static power at each DRV setting. The faster comparator accounts for about 0.25 mW more than the first one at tt.

| Leaf | Area (um2) |
|---|---|
| slvs_tx_driver | 5,798 |
| slvs_cmfb_ota | 5,470 |
| slvs_bias | 9,566 |
| slvs_tx_predriver | 739 |
| Transmitter, drawn | 21,573 |
| slvs_rx_term | 4,015 |
| slvs_rx_comp | 2,377 |
| slvs_rx_buffer | 128 |
| Receiver, drawn | 6,520 |
| slvs_loopback | 1,637 |
| slvs_bist, placed and routed core | 4,326 |

The areas of the drawn leaves are signoff's figures (CELL.area_um2) from the layout. slvs_bias serves both ends and is counted with the transmitter. The transmitter takes less than the 22,500 um2 of the reference readout ASIC's transmitter because its MIMs lie over its devices.

## Loopback test

A digital-only tester runs the test with these pin states:

| Pin | State |
|---|---|
| VDD | 1.2 V |
| IBIAS | 50 uA drawn out of the pin |
| TXP, TXN, RXP, RXN | off the probe card, or disconnected by relays |
| LPBK | high |
| TXD of the pair | driven by TXD of slvs_bist |
| CLK | 320 MHz (or 640 MHz) |
| CLK_RX | CLK delayed by 2.88 ns at 320 Mb/s, or by 0.01 ns at 640 Mb/s in loopback |

The link pins must stay off the probe card, because a 50 ohm tester line on each pin takes most of the transmitter's current and the looped-back level falls to about a quarter (see the crossings notes, section on the probed-pin loopback).

1. Apply VDD, IBIAS, the clocks and LPBK high, and wait 3 us for the common-mode loop to settle. The start-up bench ramps VDD from zero in 1 us and finds the common mode inside its window 3 us after the ramp.
2. Hold RST_N low for at least two periods of each clock, and for at least as many periods as the link's latency in bits, then release it. RST_N must be pulsed again after every change of LPBK, because the switch-over corrupts a few bits.
3. Wait at least 200 bit periods (625 ns at 320 Mb/s).
4. Read PASS and ERR_COUNT. A good die reads PASS high and ERR_COUNT zero.

The checker finds its own alignment, so the latency from TXD to the sampling instant may be anything from one to seven bits, with RST_N held low as step 2 says. At the CLK_RX settings above the latency is one bit at every corner. It rejects a receiver that is stuck low, stuck high or inverted, so a dead transmitter or an open loopback gate fails the test (see the misuse runs).

## Self-test logic

slvs_bist is synthesised and placed and routed by the stock OpenROAD flow on the sg13g2_stdcell library, constrained at the 640 Mb/s period (1.5625 ns) so that one netlist serves both rates (see flow.md beside this file). It holds 171 cells (3,788 um2 of cells) in a core of 4,326 um2.

| Figure | Limit | Value |
|---|---|---|
| Failed checks of the logic bench (19 cases) | 0 | 0 |
| Outputs unknown after reset | 0 | 0 |
| Routing and DRC violations after the flow | 0 | 0 |
| Setup slack, slow Liberty corner, 5 percent derate | at least 0 | 0.017 ns |
| Hold slack, slow Liberty corner | at least 0 | 0.279 ns |
| Setup slack, fast Liberty corner | at least 0 | 0.179 ns |
| Hold slack, fast Liberty corner | at least 0 | 0.033 ns |

The setup slack at the slow corner is small because RXD's input delay is taken from the link benches' measured margins at 640 Mb/s, and TXD's clock-to-output shares that budget. At 320 Mb/s the margins are larger on both sides.

The checker predicts each bit from the last seven received bits, and also counts an error for a run of more than seven ones or six zeros and for an all-zero history. The first nine bits after reset only fill the history, so the latency from TXD to RXD may be one to seven bits. That reach needs RST_N held low for at least as many periods as the latency, so that the first bits to reach the checker are the level that the generator holds during reset. When the link carried other bits before the reset, as it does after traffic or a change of LPBK, a shorter reset lets bits sent before it reach the judged bits as errors. PASS rises about 164 bit periods after RST_N is released. The self-checking testbench in tb/ holds RST_N low for ten periods, longer than any latency that it runs, and runs the loopback at each latency from one to seven bits, RXD held low, held high and inverted, single flipped bits, the saturation of ERR_COUNT at 255 and a reset in mid-run, and a reset test counts outputs left unknown after reset.

## Model

The Verilog-A model of both ends (model/slvs_tx.va and model/slvs_rx.va, see model.md beside this file) is compiled by OpenVAF and uses no event or delay operator. The transmitter is a differential current steered by a smoothed TXD with two poles, a capacitance on each pin and a common mode held through a resistance. The receiver is its termination, an input offset, a saturating comparator that slews between clamped levels and a limiting buffer. At each corner the model bench takes the parameters from short block runs of the transistors, then runs the same PRBS7 stream through the channel into the model pair and into the transistor pair.

| Corner | Eye of the model (UI) | Eye of the transistors (UI) | Difference (UI) |
|---|---|---|---|
| tt | 0.988 | 0.990 | 0.002 |
| ss_cold | 0.979 | 0.980 | 0.001 |
| ss_hot | 0.983 | 0.985 | 0.003 |
| ff_hot | 0.996 | 0.995 | 0.001 |

Use the model for system runs that are too long for the transistors. Over PRBS15 at tt its eye is 0.971 UI at 320 Mb/s and 0.953 UI at 640 Mb/s, and over 7.5 to 45 cm of trace at 320 Mb/s it stays between 0.977 and 0.990 UI (model-records.rst beside this file). Those records were made with the parameters of the first comparator and have not been run again with the faster one. The model has no delay from TXD to the pins, so do not take a sampling phase from a model run.
