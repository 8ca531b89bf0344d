# Receiver design notes

The receiver is a PMOS-input comparator with an NMOS mirror load and a tail of four bias units (200 uA), behind an on-die termination with a 2 pF centre tap, followed by three inverters. The input pair is 280/0.3 um in its own n-well tied to the tail, which holds its Vsg near 0.46 V at ss_cold. A narrower pair loses the tail's headroom at 0.35 V common mode, and a wider one slows the comparator output. The first buffer stage copies the mirror device against a narrow PMOS, so its trip point follows the comparator's resting level over the corners.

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
| offset, mean + 3 sigma of 50 samples | 8.09 mV | 9.63 mV | 11.54 mV | 6.86 mV | rx_offset |
| tail beyond saturation, 0.15 to 0.35 V common mode | 229 mV | 59 mV | 86 mV | 423 mV | rx_cm |
| loopback gate on-resistance at 0.4 V | 4.8 ohm | 12.5 ohm | 10.6 ohm | 3.3 ohm | rx_cm |
| pin to RXD delay, rising and falling (mean) | 618 ps, 616 ps | 773 ps, 735 ps | 848 ps, 709 ps | 574 ps, 552 ps | rx_tran |
| rising less falling delay | 2 ps | 38 ps | 139 ps | 22 ps | rx_tran |
| eye at RXD about the bit grid | 0.996 UI | 0.984 UI | 0.952 UI | 0.990 UI | rx_tran |

Every figure comes from `signoff sim signoff/monlvs.toml BENCH --corner NAME` on the receiver's schematic with the termination above. signoff sim ran rx_offset with 50 mismatch samples at each of the four corners, and CI holds the row at tt.

## Failures and fixes

The first termination was 2 x 50 ohm of rsil alone. rx_term (the same command, on that termination) gave 100.0 ohm at tt, 104.2 ohm at ss_cold, 139.6 ohm at ss_hot and 106.0 ohm at ff_hot, so the level at the pins at ss_hot would be about 282 mV, past the top of the window. The rsil and rhigh termination above replaced it.

With the new termination the rising less falling delay of rx_tran at ss_hot is 139 ps against the 50 ps of the timing budget (the stretch row rx_delay_skew). It was 103 ps with the first termination (rx_tran at ss_hot, the same command), so the smaller swing added 36 ps. The pin to RXD delay is about twice the 300 ps of the budget at every corner (the stretch row rx_delay). The eye at RXD stays at 0.95 UI or more in the same runs, so no specification row is missed. Both come from the wide input pair, which is kept because the tail headroom at ss_cold depends on it, and the comparator is unchanged.

At the crossings of `make crossings` every receiver row holds (doc/crossings.rst). The least tail margin is 61 mV at ss, bcs, 1.08 V and 0 C, and the lowest termination is 75.9 ohm at bcs and 0 C.

## Open points

With the loopback gates off, each RX pin carries about 200 fF of gate and junction capacitance from the 120 um NMOS switches (rx_cm prints loopback_off_cap_ff).
