# Receiver design notes

The receiver is a PMOS-input comparator behind an on-die termination with a 2 pF centre tap, followed by one inverter. The comparator's input pair (80/0.2 um each) drives two NMOS diodes, and copies of the two diode currents meet at OUT, one directly and one through a PMOS mirror, so OUT swings from rail to rail with equal pull-up and pull-down currents. The tail (200 uA) is sixteen unit-size finger pairs biased at a quarter of the unit's current density from a local diode, so it saturates about 60 mV lower than a PBIAS copy. That headroom is what lets the pair be small: a tail of plain bias units needed a 280/0.3 um pair to keep 50 mV beyond saturation at 0.35 V common mode and ss_cold, and that pair's drain capacitance set the old comparator's delay of 565 to 851 ps.

| Figure | Value | Bench |
|---|---|---|
| comparator supply current, average over the PRBS stream at tt | 458 uA | rx_tran |
| tail current | 200 uA nominal, about 250 uA at tt with the local mirror's channel-length modulation | |
| input pair area | 16 um2 each | |
| mirror devices | 3.6 um2 (NMOS, 12/0.3 um), 2.0 um2 (PMOS, 10/0.2 um) | |

The inverter's NMOS (4/0.13 um) is as wide as its PMOS, so its trip sits below VDD/2. The pull-up of OUT passes one more mirror than its pull-down, so the rising edge of OUT is the slower one, and the low trip point catches it earlier and centres the rising less falling delay over the corners.

The PMOS mirror's diode node pd sets the drains of xcopy_p and xmirror_d, while OUT rests at the inverter's trip when the receiver decides. Any difference between the two levels reaches the input as offset through channel-length modulation, about 60 mV for each volt of difference. The 10/0.2 um mirror runs at a high overdrive, which holds pd within 0.12 V of the trip at every corner. With no mismatch, at a 0.15 V input common mode, the systematic offset is -1.1 mV at tt, -7.1 mV at ss_cold, -6.1 mV at ss_hot and +7.3 mV at ff_hot (schematic, `signoff sim signoff/slvs_rx.toml rx_offset --samples 0 --schematic`).

## Termination

Each leg of the termination is 24 ohm of rsil (10/33 um) in series with 23 ohm of rhigh (64/0.96 um), 94 ohm differential at tt. The rhigh's -2300 ppm/K cancels most of the rsil's +3100 ppm/K, and rsil carries 51 percent of each leg at tt (45 percent at ss_cold, 63 percent at ff_hot). The settled level at the receiver pins is the bridge current times the termination, and the bridge current moves little over the corners (vod_mv of tx_dc divided by 100 ohm), so the termination alone decides whether the level stays within the specification's 150 to 250 mV. The kit's resistor corners spread rsil by 14 percent and rhigh by 25 percent, which with half of each leaves a ratio near 1.5 between the lowest and the highest termination. A nominal 94 ohm centres that spread in the window over every crossing, where 100 ohm would reach 262 mV at ff with wcs and 100 C.

The rsil section is 10 um wide so that its 29 contacts (0.11 mA each) carry 3.2 mA against the 2.2 mA of the ff corners. The rhigh section sits at the PCell's minimum length, and its width follows from the resistance, far beyond the 3.7 um that 2.2 mA needs. The bench rx_term drives 2 mA of either polarity through the termination and prints term_ohm and rsil_share_pct.

| Corner | term_ohm | Bridge current (tx_dc) | Expected level at the pins |
|---|---|---|---|
| tt | 93.76 | 2.093 mA | 196 mV |
| ss_cold | 109.46 | 2.006 mA | 220 mV |
| ss_hot | 114.03 | 2.017 mA | 230 mV |
| ff_hot | 80.95 | 2.161 mA | 175 mV |
| ss, bcs, 1.08 V, 0 C (crossing) | 75.90 | 2.006 mA | 152 mV |
| ff, wcs, 1.32 V, 100 C (crossing) | 114.03 | 2.160 mA | 246 mV |

term_ohm comes from `signoff sim signoff/monlvs.toml rx_term --corner NAME` and the bridge current from `signoff sim signoff/monlvs.toml tx_dc --corner NAME`, on the transmitter's schematic. The two crossing rows come from `make crossings` (doc/crossings.rst). The level through the channel is printed by link_channel as rx_swing_mv and held by the project row rx_swing.

## Figures from the receiver benches

| Figure | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| tail beyond saturation, 0.15 to 0.35 V common mode | 237 mV | 73 mV | 96 mV | 423 mV | rx_cm |
| loopback gate on-resistance at 0.4 V | 4.8 ohm | 12.5 ohm | 10.6 ohm | 3.3 ohm | rx_cm |
| capacitance of the off loopback gates on a receiver pin | 245 fF | 247 fF | 249 fF | 244 fF | rx_cm |
| pin to RXD delay, rising and falling (mean) | 309 ps, 323 ps | 345 ps, 383 ps | 374 ps, 402 ps | 314 ps, 300 ps | rx_tran |
| worst edge | 330 ps | 392 ps | 410 ps | 319 ps | rx_tran |
| rising less falling delay | -14 ps | -38 ps | -27 ps | 14 ps | rx_tran |
| eye at RXD about the bit grid | 0.995 UI | 0.985 UI | 0.989 UI | 0.995 UI | rx_tran |
| comparator supply current, PRBS average | 458 uA | 383 uA | 402 uA | 546 uA | rx_tran |
| offset, mean plus three sigma, worst of 0.15, 0.2 and 0.25 V common mode | 11.8 mV | 5.2 mV | 6.9 mV | 21.7 mV | rx_offset |
| offset, mean less three sigma, worst of the same | -13.0 mV | -18.6 mV | -18.1 mV | -5.8 mV | rx_offset |

Every figure comes from the `signoff run signoff/monlvs.toml` that the README's results were taken from, with every receiver leaf simulated from its extracted netlist. The offset rows (rx_offset and rx_offset_drawn) take 50 fixed-seed samples at each corner and input common mode, and the worst is ff_hot at 0.15 V: mean 7.9 mV, sigma 4.6 mV, 21.7 mV at mean plus three sigma. Over 300 samples there the extracted leaves give 20.5 mV with a sigma of 4.35 mV, and the schematics 19.3 mV with a sigma of 4.04 mV (`signoff sim signoff/slvs_rx.toml rx_offset --corner ff_hot --at vcm=0.15 --samples 300`, with `--schematic` for the second).

The comparator's current row holds at tt, where the budget of 0.5 mA is set. At ff_hot and 1.32 V the comparator draws 546 uA. Its tail bias copies a quarter unit through an NMOS mirror whose sink sits about 0.3 V higher than its diode, so the tail runs about 25 percent above its nominal 200 uA, and the output stage draws more at the high supply. A cascoded or drain-matched bias mirror would bring the tail to 200 uA at the cost of some speed. Lengthening the mirror from 2 to 4 um was tried on the schematic and gave 531 uA at ff_hot and 442 ps at ss_hot, so it was not kept.

## Failures and fixes

The first termination was 2 x 50 ohm of rsil alone. rx_term (the same command, on that termination) gave 100.0 ohm at tt, 104.2 ohm at ss_cold, 139.6 ohm at ss_hot and 106.0 ohm at ff_hot, so the level at the pins at ss_hot would be about 282 mV, past the top of the window. The rsil and rhigh termination above replaced it.

The old comparator missed both timing budgets: rx_tran gave 565 to 851 ps from pin to RXD and 139 ps of rising less falling delay at ss_hot, against 300 ps and 50 ps. Three redesigns were tried. Each was run through rx_tran at the four corners and rx_cm at ss_cold, with the comparator and buffer of the try swapped into the bench's netlist.

1. Diode loads on the 280/0.3 um pair, with the diode currents copied to a rail-to-rail output (the present output stage), a bleed of a quarter or a whole unit into each diode so that the idle side never collapses, and in two runs cross-coupled capacitors of 84 to 150 fF to cancel the pair's Cgd. Every variant stayed at 630 to 790 ps at ss_hot. The waveforms showed that the pair's drains (about 170 fF each) take 200 ps to cross, whatever the load, because the tail current is spread over so much capacitance. The pair's size was the cause, and it was fixed by the tail's own low-overdrive bias, which lets a pair of a quarter the width keep the same headroom (71 mV at ss_cold with 80/0.2 um).
2. The small pair with a mirror load and two inverters, the first ratioed to trip in the middle of the mirror load's swing. It gave 420 to 450 ps at ss_hot, and the rising less falling delay swung from -100 ps at the ss corners to +55 ps at ff_hot, because a mirror-load output rises only to the tail's level, which moves with the corner, and a first inverter that trips near 0.4 V has a weak pull-up. The rail-to-rail output stage of the first try fixed the skew (within 60 ps).
3. The small pair with the rail-to-rail output stage and one inverter instead of two. With 1.6 um2 mirror devices it reached 384 ps at ss_hot and 308 ps at tt, but the offset over 50 samples at tt was 18.3 mV at mean plus three sigma, against the 15 mV target, because the mirrors' mismatch reaches the input almost undivided. Mirrors of 3.6 um2 (NMOS) and 2.4 um2 (PMOS) bring the offset to 13.3 mV and the worst delay to 434 ps at ss_hot.

The comparator as built is the third try with the larger NMOS mirrors, and with the PMOS mirror of the offset fix below. Drawn and extracted it takes 319 to 410 ps on the worst edge, with -38 to +14 ps of skew, and rx_delay stays a stretch row with 410 ps at ss_hot. What remains is the slewing of OUT at about 200 uA into its 40 fF and the one inverter at 1.08 V, which take about 150 ps each at ss_hot. A faster output needs more current, and the comparator already draws 458 uA of its 0.5 mA at tt, or smaller mirrors, which the offset target forbids.

The offset was first run at tt and at a 0.2 V input common mode alone. At ff_hot with a 0.15 V common mode the comparator with 16/0.15 um PMOS mirror devices reached 30.4 mV at mean plus three sigma (mean 14.9 mV, sigma 5.15 mV over 50 samples), beyond the specification's 30 mV. The mean was nearly all systematic. With no mismatch it was +15.1 mV there, against +2.9 mV at tt and -5.4 mV at ss_cold. At the trip, pd sat 0.19 V above OUT at ff_hot, so xcopy_p carried 1.24 times its diode's current against 1.13 for xcopy_n, xmirror_o carried 1.08 times the current of xmirror_d, and the pull-up won by about 20 percent. Longer devices cut the error but slowed the receiver by more than a tenth of rx_delay's 411 ps, so they were left out. These tries ran on the schematic, where the worst edge at ss_hot was 404 ps before:

| Try | Systematic offset at ff_hot, 0.15 V | Worst edge at ss_hot |
|---|---|---|
| PMOS mirror 32/0.3 um | 10.3 mV | 556 ps |
| NMOS loads and copies 24/0.6 um | 12.7 mV | 612 ps |
| both | 8.3 mV | 791 ps |

The fix is the 10/0.2 um PMOS mirror, which brings pd within 0.12 V of the trip at every corner and puts less gate capacitance on pd. On its own it moved the rising less falling delay to -48 ps at ss_cold, so the inverter's NMOS went from 3 to 4 um to lower its trip. Drawn and extracted, the worst edge at ss_hot is 410 ps and the offset stays within 21.7 mV at every corner and common mode.

At the crossings of `make crossings` every receiver row holds (doc/crossings.rst). The least tail margin is 73 mV at ss, bcs, 1.08 V and 0 C, the lowest termination is 75.9 ohm at bcs and 0 C, and the systematic offset at the deck's 0.2 V common mode stays within 6.8 mV.

## Open points

With the loopback gates off, each RX pin carries about 200 fF of gate and junction capacitance from the 320 um NMOS switches (rx_cm prints loopback_off_cap_ff).
