# Transmitter design notes

Each entry is a failure met while the transmitter was sized, with its cause and the fix now in the netlist.

## Loop gain below 0 dB at ff_hot

The first cut (OTA pair 16/1 um with its bulk on its source, 2/1 um NMOS mirror, 200 um sink) gave a replica loop gain of 22.6 dB at tt, 0.9 dB at ss_hot and -0.8 dB at ff_hot in tx_loop. Two causes added up. The OTA's VREF-side PMOS sat at the edge of saturation at the hot corners, because a bulk on the source removes the body effect that sets the top of NGATE's window (VREF + |Vtp|). The replica's own gain from NGATE to VCMS, which is gm/gds of a sink deep in triode, fell to about -12 dB with the drain at 43 mV.

The pair's bulk now sits on VDD, the pair is 64/2 um and the mirror 6/2 um, which gives about 30 dB in the OTA at every corner. The sink is 800/0.3 um (80/0.3 um in the replica), so its overdrive is near 0.07 V at tt and its gain at the hot corners rises to between -9 and -5 dB. The loop gain is now 21 dB or more at the four corners, held by the project row cm_loop_gain.

## Supply rejection of 11 dB at ss_cold

PCAS first came from a weak PMOS diode into 13 kohm of rppd. A resistor to VSS pulls the diode's node as hard as the diode holds it to VDD, so PCAS followed VDD by only a fifth at 10 MHz, and the cascodes passed the ripple to the source's drain. At ss_cold the bridge current moved by 2.7 mA per volt of ripple.

PCAS is now pulled by an NMOS mirror copy of a PBIAS unit, in weak inversion so that it saturates at about 0.1 V. The upper bridge switches were widened from 60 to 120 um to lower the top node at ss_cold from 0.54 to 0.38 V, which gives the PCAS sink that headroom. The PBIAS filter resistor rose from 58 to 100 kohm. tx_psrr now reads 22 dB at ss_cold and up to 30 dB at ff_hot, against the 20 dB row and short of the 30 dB design target at three corners.

## Start-up bench drove IBIAS to -50 V

tx_startup read a common mode of 0.70 V at 4 us. The bench's ideal 50 uA source kept drawing its current while VDD was still near zero, so the IBIAS pin fell to -5.5 V and the PBIAS line, through its 100 kohm filter, to -6.9 V. The filter then needed several microseconds to recover. A real reference on the SoC is an NMOS mirror and cannot pull the pin below VSS, so the bench's bias source is now a kit NMOS mirror copying an ideal reference, with the 1 Mohm and 1.5 pF beside it. The loop then settles to 0.205 V by 4 us at tt.

## Replica upper switch left at the old size

When the bridge's upper switches were widened from 60 to 120 um, the replica's upper switch stayed at 6 um, so the replica was no longer a tenth of the bridge above VCMS. It was found by reading the netlist. The replica switch is now 12 um. With it, tx_loop reads 22.6 dB of loop gain at ss_hot (21.4 dB before) and a phase margin of 62.4 degrees at ss_cold (67.8 degrees before), and tx_dc still holds the amplitude and common mode at tt, ss_hot and ff_hot.

## Common-mode loop at two crossings

`make crossings` on the extracted transmitter found the replica loop short at two crossings, while the four CI corners held. At ff, wcs, 1.32 V and 0 C the phase margin was 39.5 degrees against the specification's 55, and at ss, bcs, 1.08 V and 100 C the loop gain was 18.6 dB against the project's 20 dB. ff_cold (55.0 degrees) and ff_lowv_hot (20.3 dB) were near misses.

The replica's gain from NGATE to VCMS is roughly the sink's drain voltage over its overdrive, because the sink works in triode. The drain voltage is VREF less the rsil drop, so it rises in the cold with high resistors and falls when hot with low ones, and the replica's gain spans 26 dB over these cases. The high end pushed the unity-gain frequency to 45 MHz, where the poles at VCMS (the input pair's gate) and in the OTA's mirror cost about 50 degrees. At the low end the OTA's 29 dB was not enough, and it was held down by its NMOS mirror. At 25 uA a side, the 6/2 um mirror needed 0.2 to 0.27 V of Vdsat, and NGATE sits only 0.30 to 0.46 V above VSS, so the output device was close to triode and its gds was 1.7 to 4.5 times the pair's.

### Tries

A sweep of the tx_loop deck, run with ngspice outside signoff (the OTA from its schematic with its sizes as parameters, the other three leaves extracted), covered 376 sizings at the eight cases. Its figures at the two crossings were:

| OTA sizing | Phase margin at ff_wcs_cold (degree) | Loop gain at ss_bcs_hot (dB) |
|---|---|---|
| as drawn: one-unit tail, 6/2 um mirror, 3 pF | 38.9 | 18.6 |
| MIM of 4.5, 6.3 and 8.4 pF | 47.6, 54.7, 60.4 | 18.6 |
| 12/4 um mirror, 3 pF and 8.4 pF | 31.3, 52.9 | 20.0 |
| pair of 32/1 um, 3 pF | 63.3 | 17.1 |
| half-unit tail, 3 pF | 45.1 | 20.3 |
| half-unit tail, 6/4 um mirror, 7.8 pF | 59.2 | 21.4 |
| quarter-unit tail, 6/4 um mirror, 6.3 pF | 60.3 | 22.5 |
| quarter-unit tail, 6/4 um mirror, 7.8 pF | 63.7 | 22.5 |

A larger MIM alone buys phase but no gain, and a longer mirror alone buys 1.5 dB of gain for a slower mirror pole. Less tail current helps both figures: the pair's gm and so the unity-gain frequency fall with it, and the mirror's Vdsat falls enough to take its output device out of near-triode. A smaller pair also moves the VCMS pole out, but it loses gain, and a pair of 48 um cannot be drawn in common centroid with two-finger units.

### Fix

The tail is now a quarter unit (3/0.5 um, about 12.5 uA, 14 uA at tt), the mirror is 6/4 um, and the compensation MIM is 72 x 72 um (7.8 pF). The input pair and its ABBA layout are unchanged. The OTA gain rises to 32 to 34 dB, near the 35 dB that the loop budget asked for, and the unity-gain frequency falls to 0.6 to 12 MHz.

tx_loop before and after on the extracted leaves (`signoff sim signoff/monlvs.toml tx_loop --corner CORNER` for the CI corners, `signoff sim benches/crossings.toml tx_loop --corner CROSSING` for the crossings):

| Case | OTA gain (dB) | Replica gain (dB) | Loop gain (dB) | Unity gain (MHz) | Phase margin (degree) |
|---|---|---|---|---|---|
| tt | 30.3 / 33.9 | 7.7 / 8.4 | 38.0 / 42.3 | 20.1 / 5.2 | 69.1 / 78.5 |
| ss_cold | 30.9 / 34.4 | 10.3 / 10.8 | 41.2 / 45.2 | 25.8 / 6.6 | 61.8 / 75.4 |
| ss_hot | 30.3 / 33.6 | -7.7 / -6.7 | 22.6 / 26.9 | 2.8 / 0.71 | 90.1 / 90.7 |
| ff_hot | 27.9 / 33.0 | -4.0 / -2.8 | 23.9 / 30.2 | 5.1 / 1.4 | 86.9 / 88.3 |
| ff_wcs_cold | 30.1 / 33.9 | 15.4 / 15.9 | 45.5 / 49.8 | 44.7 / 12.0 | 39.5 / 63.9 |
| ff_cold | 29.8 / 33.6 | 11.7 / 12.3 | 41.5 / 45.9 | 34.4 / 9.5 | 55.0 / 70.1 |
| ss_bcs_hot | 29.3 / 32.1 | -10.8 / -9.6 | 18.6 / 22.5 | 2.2 / 0.59 | 93.8 / 92.8 |
| ff_lowv_hot | 28.4 / 32.6 | -8.1 / -6.9 | 20.3 / 25.7 | 3.0 / 0.84 | 91.3 / 90.9 |

Each cell gives the figure before and after. The figures before were run with ngspice in copies of those run folders, with the OTA's former extracted netlist in place of the new one.

At the four CI corners after the change (`signoff sim signoff/monlvs.toml BENCH --corner CORNER`):

| Corner | vod_mv | vcm_v | sink_drain_v | ngate_v | psrr_db | tx_startup vcm_v |
|---|---|---|---|---|---|---|
| tt | 209.3 | 0.212 | 0.070 | 0.380 | 28.0 | 0.208 |
| ss_cold | 200.6 | 0.218 | 0.070 | 0.444 | 26.8 | 0.210 |
| ss_hot | 201.7 | 0.188 | 0.036 | 0.433 | 25.7 | 0.180 |
| ff_hot | 216.2 | 0.193 | 0.048 | 0.312 | 28.8 | 0.192 |

The slower loop does not slow the start-up, which the PBIAS filter sets. At 4 us the common mode reads 0.208 V at tt and 0.180 V at ss_hot, against 0.205 V and 0.176 V with the former OTA in copies of the tx_startup run folders. NGATE stays at least 0.15 V below VREF + |Vtp| at ss_hot, ff_hot, ss_bcs_hot and ff_lowv_hot. The lower tail current leaves the VREF-side PMOS 52 mV beyond its Vdsat at ss_bcs_hot, where it had 88 mV. Both margins are taken from the operating points of the sweep.

The two crossings are held as rows by `signoff run signoff/cm_loop_crossings.toml`, which runs tx_loop on the drawn leaves at ff_wcs_cold and ss_bcs_hot. `make crossings` then met every row at every crossing.

## Programmable drive at the ends of its range

DRV[1:0] sets the bridge current to (2 + DRV) x 0.5 mA. The source is split into segments of 50 uA units (20 always on, 10 for DRV[0], 20 for DRV[1]), each segment switched at its cascode gate: a 1 um NMOS passes PCAS to the gate and a 1 um PMOS parks it at VDD, so no switch sits in the PBIAS line or its filter. The replica's source is split the same way at a tenth (2, 1 and 2 units). Three failures were met on the way, all in scratch runs of tx_loop and tx_dc on the schematic leaves before the drawn driver existed.

### Replica path too long at DRV 3

With the bridge simply scaled, the replica at DRV 3 and ss_hot needed 0.234 V across its load and lower switch for 0.25 mA, more than VREF, so NGATE went to its rail and the loop gain to -19.6 dB. The lower bridge switches and their replica were widened 2.5 times (100 um and 10 um, about 6 ohm and 60 ohm), and the replica load became an rsil piece in series with an rhigh piece on each side, as in the receiver's termination. The rhigh's falling resistance with temperature offsets rsil's rise, so the replica path stays near 470 ohm a side over the corners. With the former rsil-only load the common mode moved 40 mV between DRV 0 and 3 at ss_hot, because the replica's drop and the bridge's drop scaled differently.

### Sink out of triode at DRV 0

The low pin sits at about 0.15 V at DRV 0, so with nothing above the sink its drain rose to 0.17 V at ff, wcs, 1.32 V, 0 C, and the sink saturated. The replica's gain rose by about 8 dB and the phase margin fell to 25 degrees. A degeneration network now sits between the lower switches and the sink: 90 ohm of rppd always, with 60 ohm switched in parallel by DRV[0] and two NMOS switches for DRV[1] and DRV 3, which gives about 90, 40, 11 and 3 ohm at DRV 0 to 3. The sink's drain then stays near 60 to 75 mV at every setting. The replica carries the same network at ten times the resistance.

### Sink sized for the pre-emphasis to come

With pre-emphasis the sink will carry up to 4 mA at DRV 3. An 800 um sink left the OTA's output 36 mV below the top of its window at that current, so the sink is now 1200/0.3 um (120 um in the replica), which leaves 78 mV. The sink's overdrive at DRV 2 falls with it, and the phase margin at ff, wcs, 1.32 V, 0 C stays above 65 degrees at every setting.

### Bias lines kicked by a change of DRV

The segment select was first described as keeping the switching away from PBIAS. Read on the tx_drive waveform at tt (extracted), it does not: when a segment turns on, its cascode gate, parked at VDD, shares its charge with PCAS, and PBIAS, which no switch touches, still moves with the step. tx_drive steps DRV up one setting at a time, from 0 to 1, 1 to 2 and 2 to 3. On those steps PCAS jumps from 0.255 V to as much as 0.405 V, PBIAS by up to 18 mV, and the common mode at the pins by up to 120 mV. The common mode is back within 5 mV of its static value 0.7 us after the step, within 2 mV after 1.5 us and within 1 mV after 2.1 us, the last part set by the PBIAS filter (100 kohm and 6.2 pF). A change from 0 to 2 kicks the lines further, and a change down takes longer to settle. tx_drive runs neither, so the figures above hold for the steps up by one setting alone. DRV is a static setting, so the fix is the rule that it only changes while the link is idle, with 3 us allowed before data, which the datasheet states. tx_drive reads each setting 2.2 us after its step, and its levels agree with tx_dc run at that setting (`--at drv=N`, which starts from the operating point) within 1.1 mV in Vod and 0.9 mV in the common mode at tt.

## Predriver slower than its budget

TXD to the pins took 301 ps at tt and 454 ps at ss_cold in tx_delay on the schematic, against the 300 ps of the row tx_delay. DP's and DN's last stages pulled each bridge gate (about 0.3 pF) down through a 2 um NMOS, weak on purpose to lift the DP and DN crossing above 0.6 VDD, so the fall took about 190 ps longer than the rise. The chains before it were 1 to 3 um inverters with fanouts up to seven.

The predriver is now an input inverter and two chains of plain inverters. DP's chain has three stages and DN's two, so DP's inner stages taper by about two and DN's by five, and the two chains have the same delay at every corner. The last stages are identical, 48/16 um, and their 3:1 ratio alone sets the crossing near 0.69 VDD. The input inverter grew from 3 to 6 um of gate, because with 3 um the best sizing found took 304 ps at ss_cold. DP's first PMOS is 10 um against 8 um in the DN chain, because the drawn DP chain carries one inner net more and its rising edge lagged DN's by up to 19 ps. On the schematic tx_delay then read 187 ps at tt, 285 ps at ss_cold, 284 ps at ss_hot and 137 ps at ff_hot (`signoff sim signoff/monlvs.toml tx_delay --corner CORNER --schematic`), with the rising less falling delay within 7.2 ps and the DP and DN skew within 6.3 ps.

## Transition boost, designed but not yet in the product

The boost bridge and its pulse path for PE[1:0] are designed and simulated on the schematic at the four corners, and drawn, but they are kept out of the product until the drawing and the circuit land together, so PE0 and PE1 connect to nothing today. These are the failures met while sizing them, with their causes and fixes.

### Two switches in series on the boost path

The first boost bridge had a pulse switch from btop to a shared node and steering switches gated by DP and DN from there to the pins, and its dump switch sat at btop's level. tx_emphasis read 4.1 dB at PE 3 at tt and 2.3 dB at ss_cold. During a pulse the high pin rises to about 0.45 V, and an sg13_lv NMOS with its source at 0.5 V and its gate at the supply has an on-resistance of 23 kohm um at ss_cold (1.08 V), against 3.1 kohm um at tt. With two such switches in series btop rose to 0.86 V at tt and 1.02 V at ss_cold during the pulse, and the pins still fell short of their boosted level. Each pin now has one boost switch, gated by BP or BN, and DP and DN carry no extra load.

### Dump switches too narrow at the slow corners

With PE selects of 10 and 20 um above a pair of 16 um pulse switches, btop rested at 0.84 to 0.88 V at PE 3 at ss_cold and ss_hot instead of near the pin's level, and the main sink's drain read 69.7 mV against 63.4 mV in the replica at ss_cold. At 1.08 V those switches conducted too little for 1.5 mA. They are now 20 and 40 um and the pulse switches 32 um each, btop rests at 0.53 V at ss_cold, and the two drains agree within 0.1 mV at every corner at DRV 2.

### Pulse width from an RC delay

The pulse was first timed by rppd into a MIM behind an inverter, from a copy of TXD and later from DP and DN. Its width at the pins spread from 238 ps at ff_hot to 890 ps at ss_cold, and at the boost gates by a factor of 2.0 between those corners, because the driving inverter's resistance and the threshold inverter's slow response to the RC ramp set most of the delay, and both follow the devices. The current-ramp timers replaced the RC lines.

### Boost switch closed before the old low pin opens

With BN reaching half the supply 15 ps before DN at tt, the boost current flowed into TXN while the main bridge still held it low through its lower switch, which drained btop towards the low pin. The boost then started late and the excess at the pins lasted only 197 ps at PE 1 on the falling edge, with a lag of 138 ps. Two more stages on each boost path moved BP and BN after the zero crossing, and that edge now reads 376 ps and 68 ps at tt.

### Boost taps slowing TXD

The first tap took 4.5 um of gate on TXD, which moved tx_delay at ss_cold from 284.8 to 293.0 ps, against the row's 300 ps. A tap on the predriver's txd_b was worse (303.6 ps), because that node drives both chains. The tap is now a 1.2/0.6 um inverter, and tx_delay reads 289.0 ps at ss_cold, of which about 2 ps comes from the boost switches' junctions on the pins.
