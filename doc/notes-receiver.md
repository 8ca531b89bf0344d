# Receiver design notes

The receiver is a PMOS-input comparator with an NMOS mirror load and a tail of four bias units (200 uA), behind 2 x 50 ohm of rsil with a 2 pF centre tap, followed by three inverters. The input pair is 280/0.3 um in its own n-well tied to the tail, which holds its Vsg near 0.46 V at ss_cold. A narrower pair loses the tail's headroom at 0.35 V common mode, and a wider one slows the comparator output. The first buffer stage copies the mirror device against a narrow PMOS, so its trip point follows the comparator's resting level over the corners.

## Figures from the receiver benches

| Figure | tt | ss_cold | Bench |
|---|---|---|---|
| offset, mean + 3 sigma of 50 samples | 9.3 mV | 10.9 mV | rx_offset |
| tail beyond saturation, 0.15 to 0.35 V common mode | 232 mV | 59 mV | rx_cm |
| loopback gate on-resistance at 0.4 V | 4.8 ohm | 12.5 ohm | rx_cm |
| pin to RXD delay, rising and falling | 614 ps, 642 ps | 780 ps, 728 ps | rx_tran |

The tt figures and the ss_cold figures of rx_cm, rx_offset and rx_tran come from `signoff sim signoff/monlvs.toml BENCH --corner NAME` on the netlists of this commit.

## Open points

The pin to RXD delay is about twice the 300 ps of the architecture's timing budget, and the rising and falling delays differ by 52 ps at ss_cold against a 50 ps budget. The link eye through the channel stays at 0.93 UI or more at every corner, so no specification row is missed. The wide input pair is the cause, and it is kept because the tail headroom at ss_cold depends on it.

With the loopback gates off, each RX pin carries about 200 fF of gate and junction capacitance from the 120 um NMOS switches (rx_cm prints loopback_off_cap_ff).
