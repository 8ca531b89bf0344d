# Link measurement

The link figures come from the Python package monlvs, which reads the waveforms that a link testbench writes and turns them into the specification's figures. The checker on die already counts errors, but the package does not trust it alone: it decodes RXD itself, aligns it with TXD at a fixed latency, and refuses any run that it cannot judge. The eye is measured from the same waveform.

## Running it

A link deck writes its waveforms with wrdata and names the measurement as its post step:

```
post = "python3 -m monlvs.link link.txt --ui 3.125e-9 --power"
```

| Option | Default | Meaning |
|---|---|---|
| FILE | | wrdata file, relative to $SIGNOFF_DIR when that is set, else to the current folder |
| --ui | required | unit interval in seconds |
| --vdd | $SIGNOFF_VDD | supply in volts, required when the variable is not set |
| --latency | 1 | bits from the launching clk edge to the sampling clk_rx edge |
| --settle | 8 | UI from the release of rst_n to the first sample |
| --power | off | also print power_mw from the pwr column |

The deck must set `wr_singlescale` and `wr_vecnames`. A node voltage may be written as it is, because the reader takes the column `v(txd)` as `txd`. A vector made with `let`, such as the power, is written under its own name:

```
set wr_singlescale
set wr_vecnames
let pwr = v(vdd_dut) * i(vmeter)
wrdata link.txt v(txd) v(rxd) v(clk) v(clk_rx) v(rst_n) v(pass) v(err0) ... v(err7) pwr
```

| Column | Content |
|---|---|
| time | seconds, strictly increasing |
| txd, rxd | bit into the transmitter, bit out of the receiver buffer |
| clk, clk_rx | generator clock and checker clock |
| rst_n | reset of slvs_bist |
| pass, err0 to err7 | PASS and ERR_COUNT bits 0 to 7 |
| pwr | power drawn by monlvs from its VDD pin in W, positive, needed with --power |

Lines that begin with `#` are skipped. Any other line that is not a row of numbers, one for each column, fails the run.

## Figures

The script prints its progress, then these lines. On any failure it prints a line beginning with `link: FAIL:` for each reason, prints no figure, and exits with 1.

| Figure | Meaning |
|---|---|
| bits | number of RXD samples compared with TXD in the window |
| errors | the larger of ERR_COUNT at the end and the mismatches in the window |
| pass | PASS at the end (always 1, because a low PASS fails the run) |
| eye_width_ui | 1 minus the spread of the RXD crossings about the clk grid, in UI |
| power_mw | time average of pwr over the window, in mW |

Note that errors above zero with PASS high is not a failure of the measurement. The figure is printed and the specification's row rejects it.

## Definitions

The logic threshold is vdd/2. Clock edges are the upward crossings of vdd/2, linearly interpolated between rows. Every period of clk and of clk_rx must be within 10 % of the UI.

The window runs from the first clk_rx edge at least `settle` UI after the last rising edge of rst_n to the last clk_rx edge in the file. RXD sample j is rxd at clk_rx edge j. It is compared with the TXD bit of the clk edge `latency` periods before the clk edge at or just before clk_rx edge j, and that bit is txd half a UI after its clk edge. A clk edge up to 0.1 UI after a clk_rx edge still counts as at that edge, because two buffered copies of one clock never cross at exactly the same instant. The latency is never searched for, so an RXD one bit late fails.

The eye takes every crossing of rxd through vdd/2, in either direction, between the first and the last sample of the window. Each crossing's phase is its distance from the last clk edge before it, modulo the UI. The spread is the shortest arc of the circle that holds every phase, which is one UI less the largest gap between neighbouring phases, so an eye that straddles a clk edge is measured correctly.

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
| pwr with --power | column missing, or an average that is not positive |
| file | missing, not text, no header, a missing or duplicate column, fewer than two rows, a field that is not a plain number (nan and inf included), a short or long row, a blank line, or time that does not increase |

A level is between the logic levels when it lies above 0.2 vdd and below 0.8 vdd.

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
| rxd_late | fails at latency 1, 0 errors at latency 2 |

The cases that must fail are a flat RXD, an RXD with rising edges only, a mid-level rxd, pass or err3, PASS low with and without errors, rst_n held low, 148 bits, and garbled files (a text field, nan, a missing column, a truncated row, swapped rows, no rows).

## Design notes

The first generator wrote the header without the time column, so every row had one field more than the header names. The reader refused each file, which is the behaviour wanted, and the generator was fixed.

A missing pwr column was first found only after the eye had been measured, and its error replaced the reasons already collected. The column is now checked before anything else, and a negative power is added to the list of reasons instead of replacing it.

A probe deck run through the sign-off tool failed with missing columns, because wrdata names node voltages `v(txd)`. The reader now takes `v(NAME)` as `NAME`, and a file that holds both forms of one name is refused as a duplicate column.

Reading a file of 300 000 rows took 9.5 s when every field was checked in Python. Whole files are now converted at once, after a scan for any character that cannot belong to a number, and only a file that fails is read line by line to name the bad line. The same file now takes 4.5 s.

## Limits

Under the sign-off tool, wrdata wrote eleven significant digits, which resolves 0.1 fs at 1 us. Plain ngspice 45 writes nine by default, which resolves 10 fs at 1 us. A time step below that resolution prints two rows with the same time, and the file then fails as garbled, so a deck run outside the tool should set `numdgt` high enough.

The rows are not checked for a maximum time step. A file whose steps are coarse against an edge will still be measured, with crossings interpolated across the coarse step.
