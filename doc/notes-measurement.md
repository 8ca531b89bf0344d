# Link measurement

The link figures come from the Python package monlvs, which reads the waveforms that a link testbench writes and turns them into the specification's figures. The checker on die already counts errors, but the package does not trust it alone. It decodes RXD itself, finds the latency at which RXD matches TXD, counts the errors there, and refuses any run that it cannot judge. The eye and the sampling margins are measured from the same waveform, and the levels at the link pins on request.

## Running it

A link deck writes its waveforms with wrdata and names the measurement as its post step:

```
post = "python3 -m monlvs.link link_channel.txt --ui 3.125e-9 --power --pins"
```

| Option | Default | Meaning |
|---|---|---|
| FILE | | wrdata file, relative to $SIGNOFF_DIR when that is set, else to the current folder |
| --ui | required | unit interval in seconds |
| --vdd | $SIGNOFF_VDD | supply in volts, required when the variable is not set |
| --latency | searched | compare at exactly this latency in bits, without the search |
| --settle | 8 | UI from the release of rst_n to the first sample |
| --power | off | also print power_mw from the pwr column |
| --pins | off | also print rx_swing_mv and tx_cm_pp_mv from the rxp, rxn, txp and txn columns |

The deck must set `wr_singlescale` and `wr_vecnames`. A node voltage may be written as it is, because the reader takes the column `v(txd)` as `txd`. A vector made with `let`, such as the power, is written under its own name:

```
set wr_singlescale
set wr_vecnames
let pwr = v(vdd_dut) * i(vmeter)
wrdata link_channel.txt v(txd) v(rxd) v(clk) v(clk_rx) v(rst_n) v(pass) v(err0) ... v(err7) v(rxp) v(rxn) v(txp) v(txn) pwr
```

| Column | Content |
|---|---|
| time | seconds, strictly increasing |
| txd, rxd | bit into the transmitter, bit out of the receiver buffer |
| clk, clk_rx | generator clock and checker clock |
| rst_n | reset of slvs_bist |
| pass, err0 to err7 | PASS and ERR_COUNT bits 0 to 7 |
| pwr | power drawn by monlvs from its VDD pin in W, positive, needed with --power |
| rxp, rxn, txp, txn | the four link pins in V, needed with --pins |

Lines that begin with `#` are skipped. Any other line that is not a row of numbers, one for each column, fails the run.

## Figures

The script prints its progress, then these lines. On any failure it prints a line beginning with `link: FAIL:` for each reason, prints no figure, and exits with 1.

| Figure | Meaning |
|---|---|
| bits | number of RXD samples compared with TXD in the window |
| errors | the larger of ERR_COUNT at the end and the mismatches at the latency found |
| pass | PASS at the end (always 1, because a low PASS fails the run) |
| latency_bits | bits from the launching clk edge to the sampling clk_rx edge, 1 to 7 |
| setup_margin_ns | least time from an RXD crossing to the next clk_rx edge |
| hold_margin_ns | least time from a clk_rx edge to the next RXD crossing |
| link_margin_ns | the smaller of the two margins |
| eye_width_ui | 1 minus the spread of the RXD crossings about the clk grid, in UI |
| power_mw | time average of pwr over the window, in mW |
| rx_swing_mv | settled differential level at the receiver pins, printed twice (high, then low) as magnitudes |
| tx_cm_pp_mv | peak-to-peak of the common mode at the transmitter pins over the window |

Note that errors above zero with PASS high is not a failure of the measurement. The figure is printed and the specification's row rejects it. The margins and the levels at the pins carry no limit of their own in the measurement.

## Definitions

The logic threshold is vdd/2. Clock edges are the upward crossings of vdd/2, linearly interpolated between rows. Every period of clk and of clk_rx must be within 10 % of the UI.

The window runs from the first clk_rx edge at least `settle` UI after the last rising edge of rst_n to the last clk_rx edge in the file. RXD sample j is rxd at clk_rx edge j. At a latency of L bits it is compared with the TXD bit of the clk edge L periods before the clk edge at or just before clk_rx edge j, and that bit is txd half a UI after its clk edge. A clk edge up to 0.1 UI after a clk_rx edge still counts as at that edge, because two buffered copies of one clock never cross at exactly the same instant.

The eye takes every crossing of rxd through vdd/2, in either direction, between the first and the last sample of the window. Each crossing's phase is its distance from the last clk edge before it, modulo the UI. The spread is the shortest arc of the circle that holds every phase, which is one UI less the largest gap between neighbouring phases, so an eye that straddles a clk edge is measured correctly.

### Latency

The latency is searched over 0 to 10 bits, wider than the 1 to 7 that a run may have, so that a best match outside that range is seen and reported rather than cut off. Each candidate is scored by its mismatches over the samples that every candidate can reach, so the scores compare alike, and the fewest mismatches win. A tie goes to the shorter latency. The progress output lists every score:

```
link: mismatches at latencies 0 to 10 over 163 samples: 83 83 0 82 83 85 83 84 77 77 83
```

PRBS7 against itself shifted by a bit or more mismatches in about half of the bits, so a working link stands out by more than 70 mismatches. bits and errors are then counted at the latency found, over the whole window. Note that the checker on die reaches seven or eight bits, depending on where RST_N rises, once RST_N has been held low for at least as many periods as the latency (see the logic notes), and a run beyond its reach fails on PASS. With --latency the search is skipped, which you can use to see how a run fares at a latency that it did not choose.

### Sampling margins

The margins use every RXD crossing in the window, the same crossings as the eye. For each crossing, the setup margin is the time to the first clk_rx edge at or after it, and the hold margin is the time from the last clk_rx edge at or before it. Each figure is the least over all crossings, so a crossing exactly on a sampling edge gives zero for both. They are measured at the clk_rx node of the testbench, and leave out the clock tree and the setup and hold of the checker's input flip-flop (for sg13g2_dfrbpq_1 about 0.11 ns of setup and 0.06 ns of hold at the kit's typical Liberty corner, 0.19 ns and 0.09 ns at the slow one), which the margins must cover.

The link decks take CLK_RX's phase from one setting for each rate in benches/link.inc, where the RXD crossings that it is centred on are given.

### Levels at the link pins

rx_swing_mv is the settled differential level v(rxp) - v(rxn). Each run of equal bits at the pins lies between two zero crossings of the differential, and a run that lasts three bits or more (more than 2.5 UI) is read half a UI before the crossing that ends it. The readings of each polarity are averaged, and the positive polarity is printed first. The level steps for a few round trips of the channel after each transition, because the reflections at the pads and the termination take that long to die out. A settled level is the one that the specification's amplitude window of 150 to 250 mV speaks of, so shorter runs are left out. The window must hold at least one long run of each polarity.

A reading is refused when the differential moved by more than 10 percent of it over the quarter UI before it. That happens when the pins' edges are so slow that the differential leaves its level more than half a UI before it crosses zero, and the reading would then lie on the next edge. Through the channel model the largest move was 3.7 percent, at ff_hot.

tx_cm_pp_mv is the peak-to-peak of (v(txp) + v(txn)) / 2 over the window, ends interpolated. It includes the short dips at each transition, which the static common mode of tx_dc does not see.

## Failures

A run fails when any of these holds:

| Rule | Limit |
|---|---|
| bits compared | fewer than 150 |
| PASS at the end | low, or between the logic levels (the message gives the error count when there is one) |
| ERR_COUNT bits at the end | any between the logic levels |
| rxd at any sample in the window | between the logic levels |
| txd at any bit centre it is read at | between the logic levels |
| rxd crossings in the window | none, or a number other than the TXD transitions over the compared bits |
| rst_n | never rises through vdd/2, or is low at the end |
| clocks | fewer than two edges, a period more than 10 % off the UI, or clk_rx slipping against clk |
| digital columns | below -0.5 vdd or above 1.5 vdd (a wrong --vdd) |
| latency | the best match outside 1 to 7 bits, or a --latency outside that range |
| pwr with --power | column missing, or an average that is not positive |
| rxp, rxn, txp, txn with --pins | any column missing, or no run of three bits or more of either polarity at the receiver pins |
| file | missing, not text, no header, a missing or duplicate column, fewer than two rows, a field that is not a plain number (nan and inf included), a short or long row, a blank line, or time that does not increase |

A level is between the logic levels when it lies above 0.2 vdd and below 0.8 vdd.

## Link runs

The link decks sample at the CLK_RX phases of benches/link.inc: 2.88 ns after CLK at 320 Mb/s in both modes, and at 640 Mb/s 1.06 ns through the channel and 0.01 ns in loopback. These figures come from the clean-clone CI run that the README's results were taken from, with every analog leaf simulated from its folded extracted netlist. Every run compared 173 bits (175 at 640 Mb/s) with zero errors and PASS high.

| Bench | Corner | latency_bits | setup_margin_ns | hold_margin_ns | eye_width_ui |
|---|---|---|---|---|---|
| link_channel | tt | 1 | 1.095 | 2.004 | 0.992 |
| link_channel | ss_cold | 1 | 0.891 | 2.174 | 0.981 |
| link_channel | ss_hot | 1 | 0.877 | 2.206 | 0.986 |
| link_channel | ff_hot | 1 | 1.174 | 1.918 | 0.989 |
| link_loopback | tt | 1 | 2.144 | 0.960 | 0.994 |
| link_loopback | ss_cold | 1 | 1.929 | 1.135 | 0.980 |
| link_loopback | ss_hot | 1 | 1.920 | 1.162 | 0.986 |
| link_loopback | ff_hot | 1 | 2.225 | 0.864 | 0.989 |
| link_640 | tt | 1 | 0.837 | 0.697 | 0.982 |
| link_640 | ss_cold | 1 | 0.635 | 0.864 | 0.959 |
| link_640 | ss_hot | 1 | 0.620 | 0.893 | 0.968 |
| link_640 | ff_hot | 1 | 0.912 | 0.611 | 0.975 |
| link_loopback_640 | tt | 1 | 0.839 | 0.705 | 0.989 |
| link_loopback_640 | ss_cold | 1 | 0.621 | 0.877 | 0.959 |
| link_loopback_640 | ss_hot | 1 | 0.612 | 0.907 | 0.972 |
| link_loopback_640 | ff_hot | 1 | 0.916 | 0.609 | 0.976 |

| Corner | rx_swing_mv (high, low) | tx_cm_pp_mv |
|---|---|---|
| tt | 195.6, 196.3 | 49.5 |
| ss_cold | 218.0, 218.5 | 42.2 |
| ss_hot | 226.8, 227.3 | 49.0 |
| ff_hot | 176.1, 176.5 | 73.3 |

These levels are from link_channel with the receiver termination of rsil and rhigh in series.

At 320 Mb/s the phase sits in the middle of the eye that loopback and the channel leave together, and it keeps about 0.87 ns clear of RXD's crossings on both sides. At 640 Mb/s no phase serves both modes, because loopback crosses 0.62 to 0.96 ns after CLK and the channel 0.11 to 0.44 ns after CLK modulo the UI, which is too close for one phase to keep 0.6 ns from both. Each mode has its own bench at 640 Mb/s (link_640 and link_loopback_640) and its own phase, midway in its mode's gap, about 0.61 ns from the crossings on both sides. The flow's RXD window needs about 0.58 ns of that as setup.

### Phase moved with the extracted transmitter

The phase was first centred at 0.3 ns (320 Mb/s) and 0.25 ns (640 Mb/s) on runs with the transmitter as schematic. Once its leaves were simulated from their extracted netlists, RXD crossed 0.17 ns (ff_hot) to 0.43 ns (ss_hot) later, and TXD itself 10 to 20 ps later. With the old settings link_channel kept only 0.38 ns of setup margin at ss_hot against 0.90 ns of hold margin in loopback at ff_hot, and link_640 0.28 ns of setup margin at ss_hot. The crossings were read again and the settings moved to 0.56 ns. The phase must be read again whenever the transmitter's or the receiver's delay changes. It was, when the faster comparator came in: RXD then crossed 0.89 to 1.52 ns after CLK in loopback and 1.96 to 2.59 ns through the channel, and at 0.56 ns link_640 sampled on the crossings at tt (49 errors). The settings are now 0.15 ns at 320 Mb/s for both modes, and at 640 Mb/s 0.04 ns through the channel and 0.54 ns in loopback, where the two modes' crossings overlap. They were first set at 0.17, 0.06 and 0.57 ns on the schematic receiver, and moved once the drawn receiver, about 20 ps faster, left 0.298 ns of hold in loopback at 640 Mb/s and ff_hot. The tapered predriver then made RXD about 0.13 ns earlier and narrowed its spread over the corners, so at the old settings link_640 kept only 0.070 ns of hold at ff_hot. The crossings were read again on the drawn pair: 0.11 to 0.44 ns after CLK (wrapped) through the channel and 0.62 to 0.96 ns in loopback at 640 Mb/s. The settings are now 2.88 ns at 320 Mb/s, midway between the two modes' crossings, and 1.06 ns and 0.01 ns at 640 Mb/s, each midway in its mode's gap.

## Long channel

The long channel (benches/channel_long.sp) is the specified channel with the trace of each leg replaced by a lossy 50 ohm line of about 3 ns. Three benches use it.

| Bench | Deck | Post | Figures |
|---|---|---|---|
| channel_long | benches/channel_long_loss.sp | none | loss_dc_db, loss_320_db and loss_640_db, each printed for the P leg, then the N leg |
| link_long_640 | benches/link_long_640.sp | `python3 -m monlvs.link link_long_640.txt --ui 1.5625e-9 --power` | the figures of the link measurement, with power_mw |
| link_long_1280 | benches/link_long_1280.sp | `python3 benches/link_pair.py link_long_1280.txt --ui 0.78125e-9` | errors, bits, eye_width_ui_pe0, eye_width_ui, eye_gain_ui |

The loss bench drives each leg from a 2 V AC source behind 50 ohm into a 50 ohm load, so the voltage at the far end is S21 and the loss is its magnitude in dB with the sign turned. Both legs give the same figures.

| Frequency | Insertion loss of each leg |
|---|---|
| DC | 0.78 dB |
| 320 MHz | 5.58 dB |
| 640 MHz | 9.09 dB |

link_long_640 is link_640 with the long channel and its own CLK_RX phase. It also writes rxp, rxn and pwr. Its pe defaults to the PE setting that the datasheet recommends, and a row can set it with `at`.

### Two links in one run

link_long_1280 runs two links side by side at 1.28 Gb/s, so that the gain of pre-emphasis is read from one run. Each link has its own SoC supply and IBIAS sink (benches/supply.inc inside the subcircuit long_link), its own DUT, and its own copy of the long channel. The plain link has PE[1:0] tied to 0. The boosted link takes pe, whose default is the recommended setting (3 until the datasheet gives it). Both links take the same DRV and share CLK, CLK_RX and RST_N.

Two d_cosim instances of Icarus cannot run in one ngspice run. A second instance stops ngspice with "This VVP simulation has already run and can not be reused" and then a crash, whether it loads the same vvp or a copy of it. Both copies of the logic therefore run in one top, rtl/slvs_bist_cosim_pair.sv, which `make rtl` builds into build/slvs_bist_pair.vvp, and benches/bist_pair.inc is its harness. Its clocks, reset, receive loads and bridges are those of benches/bist.inc, doubled where a link has its own.

The file holds clk, clk_rx and rst_n once, and the columns of each link under a prefix: plain_ for the link at PE 0 and boosted_ for the link at the recommended PE (txd, rxd, pass, err0 to err7, rxp and rxn). link_pair.py takes each link's columns with `monlvs.link.link_columns` and measures them with `monlvs.link.measure_link`, as monlvs.link measures a single link, with these exceptions:

| Case | Outcome |
|---|---|
| rxd crosses vdd/2 a number of times other than TXD changes over the compared bits (a lost or added bit) | the eye is closed and printed as 0 UI, and every reason of the link measurement is logged |
| bit errors with every crossing in place (PASS low with errors counted, rxd between the logic levels at a sample) | the eye is measured, the errors are logged, and for the boosted link they are the errors figure |
| the boosted link's rxd never crosses vdd/2 in the window | the run fails |
| fewer than 150 bits in either link, closed or not | the run fails |
| any other rule of the link measurement, and any missing column or unreadable file | the run fails, naming the link |

errors and bits are the boosted link's, and eye_gain_ui is eye_width_ui less eye_width_ui_pe0. Where the file holds a link's rxp and rxn, the eye of its differential zero crossings at the receiver pins is logged, over the same window and clock grid. The tests in tests/test_link_pair.py check these rules on two synthetic links built by tests/cases/make_cases.py.

### CLK_RX phases

The phases are set in the decks' parameters as for the other links (benches/link.inc for 640 Mb/s, the deck itself for 1.28 Gb/s, because that deck cannot include link.inc with its single harness). The flight time of about 3.3 ns puts RXD's crossings more than a UI later than through the specified channel.

At 640 Mb/s RXD crosses 0.80 to 1.36 ns after CLK over the four corners, at DRV 2 and at DRV 3, so the phase is 0.28 ns, midway in the gap. These margins are from the extracted leaves at that phase, with 175 bits, zero errors and a latency of 3 bits in every run.

| Corner | setup_margin_ns | hold_margin_ns | eye_width_ui | power_mw |
|---|---|---|---|---|
| tt | 0.696 | 0.630 | 0.849 | 3.78 |
| ss_cold | 0.501 | 0.814 | 0.841 | 3.17 |
| ss_hot | 0.485 | 0.853 | 0.856 | 3.21 |
| ff_hot | 0.751 | 0.518 | 0.812 | 4.43 |

At 1.28 Gb/s and tt, RXD crosses from 0.67 ns after CLK round to 0.39 ns after the next edge at PE 0, which leaves a gap of 0.28 ns. The phase of 0.40 ns lies 0.01 ns after the latest crossing, at the edge of the gap, and the link still counts no error, with RXD between the logic levels at two sampling instants. Both phases must be read again once the boost is built, because it moves the crossings.

### Baseline at PE 0

These runs are the figures that pre-emphasis must beat. The transmitter has no boost yet, so PE changes nothing, and the two links of link_long_1280 gave the same eye to the last printed digit. Each run is at tt with PE 0 (link_long_1280 with `--at pe=0`, both links at PE 0). Run at its default of pe = 3, the extracted link_long_1280 printed an eye of 0.354 UI for both links, an eye_gain_ui of 0 and no error, 0.002 UI below the run at PE 0.

| Rate | Netlist | Eye at RXD | Eye at the pins | Errors | Bits |
|---|---|---|---|---|---|
| 640 Mb/s | extracted | 0.849 UI | 0.933 UI | 0 | 175 |
| 640 Mb/s | schematic | 0.859 UI | 0.942 UI | 0 | 175 |
| 1.28 Gb/s | extracted | 0.356 UI | 0.736 UI | 0 | 179 |
| 1.28 Gb/s | schematic | 0.388 UI | 0.732 UI | 0 | 179 |

The commands were:

```
signoff sim signoff/monlvs.toml channel_long --corner tt --out build/loss
signoff sim signoff/monlvs.toml link_long_640 --corner tt -j 1 --out build/long640
signoff sim signoff/monlvs.toml link_long_640 --corner tt --schematic -j 1 --out build/long640_schematic
signoff sim signoff/monlvs.toml link_long_1280 --corner tt -j 1 --at pe=0 --out build/long1280
signoff sim signoff/monlvs.toml link_long_1280 --corner tt --schematic -j 1 --at pe=0 --out build/long1280_schematic
```

link_pair.py logs the eyes at the pins at 1.28 Gb/s. At 640 Mb/s the eye at the pins was read from the run's file with the same window and grid as the link measurement:

```
python3 - build/long640/spec/link_long_640/tt/link_long_640.txt <<'END'
import sys
from monlvs import read_waveform
from monlvs.edges import rising_edges
from monlvs.eye import signal_eye
from monlvs.link import DIGITAL, measure_link
wave = read_waveform(sys.argv[1], DIGITAL, ["rxp", "rxn"])
ui = 1.5625e-9
start, stop = measure_link(wave, ui, 1.2).window
grid = rising_edges(wave.time, wave["clk"], 0.6)
print(signal_eye(wave.time, wave["rxp"] - wave["rxn"], 0, grid, ui, start, stop).width_ui)
END
```

DR27's linear estimate gave 0.90 UI at the pins at 640 Mb/s and 0.51 UI at 1.28 Gb/s. The transistors give 0.93 UI and 0.74 UI there, but the receiver closes half of the eye at 1.28 Gb/s, so the eye at RXD (0.35 UI extracted) is the figure that limits the link. The narrowest pulses at RXD are two isolated ones after a run of five or six zeros, which reach RXD as pulses of 0.28 and 0.29 ns. The first follows the run of ones that TXD holds during reset and is sampled on its leading edge at 24.71 ns, and the second lies in the PRBS7 stream at 124 ns.

| Bench | Runs in one signoff sim at one corner | Wall time, one thread |
|---|---|---|
| channel_long | 1 | under 1 s |
| link_long_640 | 2 (the default and drv=3 pe=3 for power_pe) | 7.4 to 9.3 min extracted, 8.6 min schematic |
| link_long_1280 | 1 | 5.9 to 7.0 min extracted, 4.7 min schematic |

## Reusing the eye

The eye does not depend on the link rules. `monlvs.eye.signal_eye(time, values, level, grid, ui, start, stop)` measures any waveform against any clock grid, and `monlvs.eye.eye_width(crossings, grid, ui)` takes crossing times found elsewhere. Both return an `Eye` with `width_ui`, `spread_ui` and `crossings`. To compare a model with the transistors, run both on their own waveforms with the same window and take the absolute difference of `width_ui`.

## Tests

You run the tests with `python3 -m pytest -v tests`. They use waveform files in tests/cases/, written by tests/cases/make_cases.py from a PRBS7 stream at 320 Mb/s (UI 3.125 ns, vdd 1.2 V, 100 ps linear edges). Each file holds exactly the breakpoints of its signals, so linear interpolation reproduces them and the known answers hold to the printed precision. If you change the generator, run it again; a test fails when the committed files differ from what it writes.

| Case | Known answer |
|---|---|
| clean, clean_ngspice (the spacing of wrdata) | 163 bits, 0 errors, eye 1.0 UI |
| rise_early_fall_late, fall_early_rise_late | eye 0.85 UI (0.10 UI early against 0.05 UI late) |
| both_early | eye 0.95 UI (0.10 UI and 0.05 UI, both early) |
| jitter_ascending, jitter_descending | eye 0.80 UI (a ramp of plus and minus 0.10 UI over the window, in either order) |
| outlier_first_late, outlier_last_early | eye 0.88 UI and 0.93 UI |
| phase_wrap | eye 0.93 UI with crossings on both sides of the clk edge, clk_rx half a UI late, 164 bits |
| clk_rx_early | 163 bits with clk_rx 0.03 UI ahead of clk |
| err_count_above, mismatch_above | 6 errors from ERR_COUNT 6 against 3 mismatches, and the reverse |
| power | 3.4 mW inside the window, with 20 mW and 50 mW outside it |
| rxd_late | latency 2 found, 0 errors; with --latency 1 it fails with 83 mismatches |
| rxd_latency_7 | latency 7 found, the longest accepted |
| clean, setup_smaller, hold_smaller | setup and hold margins of 0.5 and 0.5 UI, 0.2 and 0.4 UI, 0.45 and 0.15 UI |
| rise_early_fall_late, phase_wrap | setup and hold margins of 0.45 and 0.40 UI, 0.47 and 0.46 UI |
| pins, pins_low_larger | rx_swing_mv 210 and 190, and 190 and 210, each with tx_cm_pp_mv 65 |
| pins_slow_edge | fails, because the differential leaves each level 0.7 UI before it crosses zero |

In the pins cases the differential at the receiver pins overshoots its settled level by 50 mV for 1.7 UI after every transition, so a run of one or two bits is read before it settles and must be left out. The common mode at the transmitter pins dips to 0.17 V after each transition and rises once to 0.235 V inside the window, and a spike to 0.4 V before the window must be left out.

The cases that must fail are a flat RXD, an RXD with rising edges only, a mid-level rxd, pass or err3, PASS low with and without errors, rst_n held low, 148 bits, a best latency of 0 and of 8 bits, --latency 8, --pins on a file without the pin columns or without rxn alone, and garbled files (a text field, nan, a missing column, a truncated row, swapped rows, no rows).

## Design notes

The first generator wrote the header without the time column, so every row had one field more than the header names. The reader refused each file, which is the behaviour wanted, and the generator was fixed.

A missing pwr column was first found only after the eye had been measured, and its error replaced the reasons already collected. The column is now checked before anything else, and a negative power is added to the list of reasons instead of replacing it.

A probe deck run through the sign-off tool failed with missing columns, because wrdata names node voltages `v(txd)`. The reader now takes `v(NAME)` as `NAME`, and a file that holds both forms of one name is refused as a duplicate column.

Reading a file of 300 000 rows took 9.5 s when every field was checked in Python. Whole files are now converted at once, after a scan for any character that cannot belong to a number, and only a file that fails is read line by line to name the bad line. The same file now takes 4.5 s.

The search first stopped at the first reason it found, a best latency outside the range, and dropped the reasons collected after it. A flat RXD then failed on its latency alone, and the rule that names an RXD that never crosses was never reached. The search now returns its choice, the range check adds a reason to the list, and the other rules still run.

The case of an RXD one bit later than the clean case failed while the latency was fixed at one bit. With the search it passes at two bits, and its test now checks that.

## Limits

### Probed loopback

`make loopback-probed` runs link_loopback at tt with a 1 ns, 50 ohm line, open at the far end, on each of the four link pins, as a wafer tester's probe card would add them. It is outside CI. With the settings above it is refused:

```
link: 173 bits compared at a latency of 1, 0 mismatch(es)
link: ERR_COUNT 0 at the end, PASS at 1.2 V
link: least time from an rxd crossing to the next sample 0.1969 ns, from a sample to the next crossing 2.737 ns
link: common mode at the transmitter pins spans 84.51 mV
link: FAIL: the differential at the receiver pins is not settled half a UI before 22 of 22 run ends, first at 62.16 ns (-190.5 mV, then -52.55 mV), so the pins' edges are slower than the reading allows
```

The line on each pin must be charged after every transition, so the differential needs most of a UI to cross zero and then creeps towards its level over the whole run. RXD arrives about 2 ns later than without the lines, and the setup margin falls from 2.28 ns to 0.20 ns. With CLK_RX at 0.3 ns, the same run counted 108 errors (ERR_COUNT 108, 43 mismatches at a latency of 2 bits, PASS low), because the sampling instant fell on RXD's crossings. A pass in loopback with probes on the link pins therefore depends on the phase and proves no amplitude. Keep the link pins off the probe card, or disconnected by relays, during loopback.

### Resolution

Under the sign-off tool, wrdata wrote eleven significant digits, which resolves 0.1 fs at 1 us. Plain ngspice 45 writes nine by default, which resolves 10 fs at 1 us. A time step below that resolution prints two rows with the same time, and the file then fails as garbled, so a deck run outside the tool should set `numdgt` high enough.

The rows are not checked for a maximum time step. A file whose steps are coarse against an edge will still be measured, with crossings interpolated across the coarse step.
