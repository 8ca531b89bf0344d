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

The receiver terminates each leg with 24 ohm of rsil in series with 22.9 ohm of rhigh, which keeps the termination's temperature coefficient low. A PMOS-input comparator with a mirror load, its input pair in its own n-well, feeds a CMOS buffer.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) | the only supply |
| IBIAS | input | 50 uA drawn out of the pin, pin near VDD - 0.6 V | reference current |
| TXD | input | CMOS | bit to send |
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
| IBIAS, drawn out of the pin | | 50 | | uA |
| IBIAS source resistance | 1 | | | Mohm |
| Bit rate | | 320 | 640 (stretch) | Mb/s |
| CLK_RX delay after CLK, 320 Mb/s | | 0.56 | | ns |
| CLK_RX delay after CLK, 640 Mb/s | | 0.56 | | ns |

The benches feed VDD through 0.5 ohm and 1 nH with 100 pF of decoupling at the pins, and IBIAS from an NMOS mirror with 1 Mohm and 1.5 pF beside it. The channel model is a pad of 0.5 pF, a 1.5 nH bond wire and 0.3 pF of package at each end of a 15 cm, 50 ohm trace of 1 ns.

The checker samples RXD on the rising edge of CLK_RX. With 0.56 ns, the sampling instant stays at least 0.6 ns clear of RXD's crossings at 320 Mb/s, in loopback and through the channel, at every corner. At 640 Mb/s the same setting leaves only 0.06 ns of hold margin through the channel at ff_hot, which is why 640 Mb/s is a stretch goal.

## Performance

FIGURES_TABLE

## Termination and levels at the receiver

TERMINATION_TABLE

The settled level is taken after the channel's ringing has decayed. With the ringing, the differential peak at the receiver pins reaches about 254 mV at ss_hot. The common mode at the transmitter pins moves with the data (tx_cm_pp_mv in the table above), and its dynamic dip reaches 0.131 V at ff_hot, below the static 0.15 V window. A receiver that you connect to Monlvs must accept that dip.

## Curves

The curves come from `make datasheet`, which runs the benches through `signoff sim` on the extracted transmitter and the schematic receiver. Its figures are in the datasheet runs table (datasheet-runs.md beside this file).

![Eye through the channel](plots/eye.png)

The eye at the receiver pins and at RXD through the channel at 320 Mb/s, at tt and at ss_hot (the corner of the narrowest eye), folded over two UI after each CLK edge.

![Vod and common mode](plots/tx_levels.png)

Vod and common mode into 100 ohm at each corner, both polarities, from tx_dc.

![PSRR](plots/tx_psrr.png)

Rejection of supply ripple in Vod from 1 MHz to 1 GHz. It is at least 25.7 dB at 10 MHz and falls to 13 to 16 dB at 1 GHz, where the bridge's capacitances carry the ripple past the cascode.

![Common-mode loop](plots/cm_loop.png)

Gain and phase of the replica common-mode loop, broken at NGATE. The phase margin is at least 75 degrees and the low-frequency gain at least 26.9 dB.

![Offset](plots/rx_offset.png)

Receiver input offset over 50 fixed-seed mismatch samples at tt.

![Drawn transmitter](slvs_tx_layout.png)

The drawn transmitter, from the left: slvs_tx_driver, slvs_cmfb_ota, slvs_bias and slvs_tx_predriver.

## Noise

ngspice has no periodic noise analysis and its devices make no noise in a transient run, so the receiver's noise is an estimate. rx_noise biases the receiver at its trip point from a 2 x 50 ohm source, runs .noise at the comparator's output from 1 kHz to 100 GHz, and refers the integrated output noise to the pins by the comparator's low-frequency gain. The random jitter is that input noise divided by the slope of RXP - RXN at its crossings through the channel.

| Corner | Input-referred noise (uV rms) | Comparator gain (dB) | Comparator bandwidth (MHz) |
|---|---|---|---|
| tt | 52.2 | 24.8 | 46.6 |
| ss_cold | 47.9 | 25.7 | 42.6 |
| ss_hot | 63.5 | 23.9 | 45.5 |
| ff_hot | 68.3 | 22.3 | 60.4 |

Through the channel, RXP - RXN crosses zero at a median slope of 1.31 mV/ps at tt and 1.39 mV/ps at ss_hot, so the receiver's noise adds about 40 fs rms of random jitter at tt and 46 fs rms at ss_hot. That is four orders of magnitude below the UI, and the eye is set by the data-dependent delay of the comparator, not by noise. Note that these are estimates from small-signal noise at the trip point and say nothing about the supply noise of neighbouring logic.

## Power and area

POWER_AREA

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
| CLK_RX | CLK delayed by 0.56 ns |

The link pins must stay off the probe card, because a 50 ohm tester line on each pin takes most of the transmitter's current and the looped-back level falls to about a quarter (see the crossings notes, section on the probed-pin loopback).

1. Apply VDD, IBIAS, the clocks and LPBK high, and wait 3 us for the common-mode loop to settle. The start-up bench ramps VDD from zero in 1 us and finds the common mode inside its window 3 us after the ramp.
2. Hold RST_N low for at least two periods of each clock, then release it. RST_N must be pulsed again after every change of LPBK, because the switch-over corrupts a few bits.
3. Wait at least 200 bit periods (625 ns at 320 Mb/s).
4. Read PASS and ERR_COUNT. A good die reads PASS high and ERR_COUNT zero.

The checker finds its own alignment, so the latency from TXD to the sampling instant may be anything from one to seven bits. It rejects a receiver that is stuck low, stuck high or inverted, so a dead transmitter or an open loopback gate fails the test (see the misuse runs).

## Self-test logic

slvs_bist is synthesised and placed and routed by the stock OpenROAD flow on the sg13g2_stdcell library, constrained at the 640 Mb/s period (1.5625 ns) so that one netlist serves both rates (see flow.md beside this file). It holds 171 cells (3,788 um2 of cells) in a core of 4,326 um2.

LOGIC_TABLE

The checker predicts each bit from the last seven received bits, and also counts an error for a run of more than seven ones or six zeros and for an all-zero history. The first nine bits after reset only fill the history, so the latency from TXD to RXD may be one to seven bits. PASS rises about 164 bit periods after RST_N is released. The self-checking testbench in tb/ runs the loopback at each latency from one to seven bits, RXD held low, held high and inverted, single flipped bits, the saturation of ERR_COUNT at 255 and a reset in mid-run, and a reset test counts outputs left unknown after reset.

## Model

MODEL_SECTION
