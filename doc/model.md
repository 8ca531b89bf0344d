# Verilog-A model of the SLVS pair

The model describes each end of the link by a few continuous-time equations in Verilog-A, model/slvs_tx.va and model/slvs_rx.va. OpenVAF compiles them into build/model/slvs_tx.osdi and build/model/slvs_rx.osdi when you run `make model`, and `make signoff` builds them first because every bench of the configuration loads them. The model uses no event or delay operator (cross, timer, transition, idtmod, absdelay), so it runs in ngspice like any other compact model. A model link of 530 ns through the channel takes about 1 s without kit cells.

In a deck, each end is one instance with its parameters on the instance line:

```
ntx vdd 0 txd drv0 drv1 txp txn tx_model current0=1.05m current1=1.57m current2=2.09m current3=2.61m vcm=0.219 rcm=128 cout=1.65p tau_edge=2p
.model tx_model slvs_tx
nrx vdd 0 rxp rxn rxd rx_model rterm=93.8 cin=0.745p offset=3.65m vlinear=75.9m tau_stage=620p trip=-0.028 tau_limit=15.6p
.model rx_model slvs_rx
```

## Transmitter

| Port | Function |
|---|---|
| vdd, vss | supply, which sets the TXD threshold only |
| txd | bit to send, CMOS levels |
| drv0, drv1 | drive setting DRV[1:0], CMOS levels |
| txp, txn | link pins |

TXD steers the bridge current through a soft switch and two equal poles:

- s = tanh((V(txd) − V(vdd)/2) / vsmooth)
- tau_edge · ds1/dt + s1 = s, and tau_edge · ds2/dt + s2 = s1
- DRV[1:0] is read as two soft bits b0 = (1 + tanh((V(drv0) − V(vdd)/2) / vsmooth))/2 and b1 likewise, and the bridge current is current0 to current3 between them: current = (1 − b1)((1 − b0) current0 + b0 current1) + b1((1 − b0) current2 + b0 current3)
- current · s2 flows out of txp, through the load, and back into txn
- (V(txp) + V(txn))/2 − vcm drives a current of that difference over 2 rcm into each pin, which loads the common mode only
- cout from each pin to vss

## Receiver

| Port | Function |
|---|---|
| vdd, vss | supply, which sets the RXD levels |
| rxp, rxn | link pins |
| rxd | received bit |

- rterm/2 from each pin to a centre tap, cctap from the centre tap to vss, and cin from each pin to vss
- the comparator is a saturating transconductance into a node x that is clamped softly at ±1: tau_stage · dx/dt = tanh((V(rxp) − V(rxn) − shift) / vlinear) − x/gain_stage − h(x), with h(x) = exp((x − 1)/0.02) − exp(−(x + 1)/0.02)
- the buffer limits about its trip point: tau_limit · dy/dt = tanh(gain · (x − trip)) − y
- rxd is driven towards V(vdd) · (1 + y)/2 through rout
- shift = offset − vlinear · atanh(trip/gain_stage + h(trip)), so the DC trip point lies exactly at offset

Because x slews between fixed levels at a rate set by the input, the delay grows as the input becomes smaller or slower, which is the data-dependent delay that closes most of the eye through the channel. A trip point off the middle of x makes rising and falling delays differ.

## Parameters

| Module | Parameter | Meaning | Taken from |
|---|---|---|---|
| slvs_tx | current2 | bridge current at DRV 2 (A) | tx_block: settled differential level into 100 ohm, divided by 100 ohm |
| slvs_tx | current0, current1, current3 | bridge current at DRV 0, 1 and 3 (A) | tx_level at each setting: the same levels, TXD high and then low |
| slvs_tx | vcm | common mode (V) | tx_block: mean of both states |
| slvs_tx | rcm | common-mode output resistance (ohm) | tx_block: rise of the common mode under 100 uA injected at the load's centre |
| slvs_tx | cout | capacitance of each pin (F) | tx_block: differential admittance at 500 MHz, less the 0.5 pF pad |
| slvs_tx | tau_edge | time constant of each pole (s) | fitted to the waveform at the pins over eight edges, at least 2 ps |
| slvs_tx | vsmooth | width of the TXD switch (V) | fixed, 50 mV |
| slvs_rx | rterm | differential termination (ohm) | term_block: 2 mA of each polarity through slvs_rx_term |
| slvs_rx | cctap | centre-tap capacitor (F) | fixed, 2 pF as drawn |
| slvs_rx | cin | capacitance of each pin (F) | rx_block: differential admittance at 500 MHz |
| slvs_rx | offset | DC trip point, input referred (V) | rx_block: DC sweep, the pin differential where RXD crosses VDD/2 |
| slvs_rx | vlinear, tau_stage, trip, tau_limit | comparator window and slew time, buffer trip point and pole | fitted to the delays of rx_block |
| slvs_rx | gain_stage, gain, rout | comparator gain, buffer gain, output resistance (ohm) | fixed, 100, 50 and 400 ohm |

## How the parameters are taken

The bench `model` (benches/model.py) takes the parameters again at every corner from short block runs of the transistors. Its decks are the templates in benches/model/. The transmitter leaves come from $SIGNOFF_NETLIST, which holds their folded extracted netlists, and the receiver leaves from their schematics. The off loopback gates stand on the pins in both block runs, as they do in monlvs.

1. tx_block drives slvs_bias and slvs_tx from TXD through a kit buffer into 0.5 pF pads and 2 x 50 ohm. TXD is high for 15 ns, low for 15 ns with 100 uA pushed into the load's centre for the last 4.5 ns, and then toggles eight times. An AC run at 500 MHz gives the pin capacitance.
2. tx_level runs the same transmitter at DRV 0, 1 and 3, TXD high for 15 ns and then low for 15 ns, and gives the bridge current at each setting from the settled levels into 100 ohm. DRV 2's current is tx_block's.
3. term_block passes 2 mA of each polarity through slvs_rx_term at reltol 1e-6.
4. rx_block drives slvs_rx (biased by slvs_bias, RXD loaded by one flip-flop input and 20 fF) with a bridge current around 0.2 V. Three groups of four edges are used: 2 mA with 100 ps edges, 2 mA with 800 ps edges, and 0.6 mA with 100 ps edges. A DC sweep gives the offset, and an AC run at 500 MHz the pin capacitance.

The model is then run in the same fixtures without kit devices. The transmitter's pole is fitted to the differential waveform at the pins, aligned on the zero crossings, because the model leaves out the predriver's delay. The receiver's four shape parameters are fitted by Levenberg-Marquardt to the mean rising and falling delay of each group and to the RXD edge. Each fit takes 10 to 40 model runs of about 0.1 s.

Then the same PRBS7 stream of 168 bits at 320 Mb/s, from a 50 ps PWL source through a kit buffer (sg13g2_buf_2), runs through the channel of benches/channel.sp once into the model pair and once into monlvs with LPBK tied low, fed from benches/supply.inc. RXD is loaded by one flip-flop input and 20 fF in both runs. The first 8 bits are not compared. monlvs.model.measure_eye samples RXD in the middle of its own eye, finds the latency in whole bits, refuses any mismatch, fewer than 150 compared bits or a count of RXD crossings that differs from the transitions of the compared bits, and takes the eye from monlvs.eye. The bench writes every deck, log and waveform into $SIGNOFF_DIR, with the parameters in model_parameters.json, and exits with 1 on any failed run, missing echo or garbled file.

| Figure | Meaning |
|---|---|
| eye_model_ui | eye width at RXD of the model pair |
| eye_transistor_ui | eye width at RXD of monlvs |
| eye_delta_ui | absolute difference of the two, held to 0.1 UI by the row model_eye |
| model_tx_current_ma, model_tx_vcm_v, model_tx_rcm_ohm, model_tx_cout_ff | transmitter parameters at DRV 2 |
| model_tx_current_drv0_ma to model_tx_current_drv3_ma | bridge current at each DRV setting |
| model_tx_edge_ps | 20 to 80 percent edge of the transistors at the pins in tx_block |
| model_rx_rterm_ohm, model_rx_cin_ff, model_rx_offset_mv | receiver parameters |
| model_rx_delay_ps | mean pin to RXD delay of the transistors for 2 mA and 100 ps edges |
| model_rx_tau_stage_ps, model_rx_vlinear_mv | fitted comparator parameters |
| model_rx_fit_rms_ps | rms of the receiver fit's residuals |

## Results

From the `signoff run signoff/monlvs.toml` on 8 cores that the README's results were taken from, in which the model bench ran at the four corners side by side. In that run the three tx_level runs took 4.2 to 5.9 s each at tt. A corner took 97 to 109 s of one thread when the bench was last timed alone, before the tx_level runs were added, and it was not timed alone again.

| Corner | eye_model_ui | eye_transistor_ui | eye_delta_ui |
|---|---|---|---|
| tt | 0.9878 | 0.9896 | 0.0018 |
| ss_cold | 0.9795 | 0.9804 | 0.0010 |
| ss_hot | 0.9826 | 0.9851 | 0.0025 |
| ff_hot | 0.9962 | 0.9950 | 0.0012 |

| Corner | current at DRV 0, 1, 2 and 3 (mA) | vcm (V) | rcm (ohm) | cout (fF) | rterm (ohm) | cin (fF) | offset (mV) | tau_stage (ps) | vlinear (mV) | fit rms (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.046, 1.569, 2.092, 2.615 | 0.218 | 131.8 | 1730 | 93.76 | 374 | -1.05 | 269 | 65.6 | 8 |
| ss_cold | 1.004, 1.505, 2.006, 2.506 | 0.213 | 131.8 | 1874 | 109.46 | 364 | -6.83 | 320 | 70.0 | 11 |
| ss_hot | 1.009, 1.513, 2.017, 2.520 | 0.213 | 105.1 | 2014 | 114.03 | 372 | -5.72 | 332 | 75.3 | 9 |
| ff_hot | 1.080, 1.620, 2.160, 2.700 | 0.219 | 106.0 | 1843 | 80.95 | 389 | 6.76 | 257 | 60.6 | 8 |

## Records

Runs that take too long for CI are made by `make model-records` and written into doc/model-records.rst, failures included. The target first runs the model bench at tt through `signoff sim` (set MODEL_CONFIG to use another configuration) and takes the parameters from that run's model_parameters.json. It then runs the model pair alone, with TXD from a 50 ps PWL source through 50 ohm and RXD loaded by 23 fF, and measures each eye as the bench does. The last run took 12 minutes, of which PRBS15 took 9.

| Run | 320 Mb/s | 640 Mb/s |
|---|---|---|
| PRBS7, 20 periods (2532 bits compared) | 0.987 UI | 0.960 UI |
| PRBS15, one period (32759 bits compared) | 0.971 UI | 0.953 UI |

PRBS15 closes the eye by 0.016 UI more than PRBS7 at 320 Mb/s, because its runs of up to 15 equal bits let the channel settle further before an edge. Over 5 to 30 sections of the trace (7.5 to 45 cm) at 320 Mb/s the eye stays between 0.977 and 0.990 UI, and it does not fall steadily with length, because the reflections between the pads return at a different phase of the bit for each length.

## Limits of the model

- The model has no delay from TXD to the pins, because Verilog-A here has no delay operator, so RXD follows TXD 0.09 to 0.24 UI earlier than in monlvs. The eye is measured about its own sampling phase, so this does not move eye_delta_ui, but a sampling phase read from a model run does not hold for the transistors.
- The transmitter's pin capacitance is the small-signal value in one state. During an edge the bridge's top and sink nodes keep their charge, so the transistors cross zero in about 60 ps while the model follows the RC of the pins, and the fit then sets tau_edge at its 2 ps floor.
- At ss_hot the transistors' rising delay exceeds the falling one by 140 ps for fast edges and by 215 ps for slow ones. The single trip point of the model gives about 120 ps and 140 ps, so its eye is 0.026 UI wider than that of monlvs.
- rcm is taken at 100 uA. The sink is near saturation, so the common mode moves more for larger currents.

## Failures met

### Common mode moved by the fixture

The first transmitter fixture tied the load's centre to ground through 5 kohm to measure rcm. The transmitter's common-mode output resistance is only 73 to 145 ohm at 100 uA, because the sink sits near saturation, so that resistor alone moved the common mode by 21 mV and Vod by 9 mV against tx_dc. tx_block now leaves the centre open and injects 100 uA there for the last 4.5 ns of the low state only, and its common mode and current agree with tx_dc at every corner.

## Fault

tests/faults/term_rsil_narrow.patch draws the rsil sections of slvs_rx_term 5 um wide instead of 10 um, in the schematic and the layout script alike. Its own check runs only the termination block and the model:

```
python3 benches/model.py swing --out build/model/check
```

It loads the kit's resistor and capacitor models at typical (27 C, 1.2 V) through its own header and start-up file, because `signoff sim` of the model bench would also judge model_eye. It runs term_block on the drawn termination's extracted netlist (build/folded/slvs_rx_term.spice, made by `make layout extracted`, which the fault's build reruns after the patch), then the model link of 168 bits with the design's 2 mA and that termination, and prints the settled level at the receiver pins (model_rx_swing_mv, read as in monlvs.link). It fails when a level lies outside the specification's 150 to 250 mV. On the clean tree it reads 93.8 ohm and 186.2 mV, and with the patch 141.5 ohm and 282.9 mV. The check takes about 1.3 s, and the fault entry about 7 s in `signoff run --only =faults`.
