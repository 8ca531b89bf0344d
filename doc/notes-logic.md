# slvs_bist logic and its co-simulation harness

The self-test logic of monlvs is a PRBS7 generator on CLK and a checker on CLK_RX, written in SystemVerilog under rtl/. The transistor link benches run it in ngspice through d_cosim and Icarus Verilog, with the harness in benches/bist.inc on the bench side of the digital pins.

## Logic

| Module | Content |
|---|---|
| slvs_bist | top: ports below, one reset synchroniser in each clock domain |
| slvs_bist_generator | 7-bit LFSR of x^7 + x^6 + 1 on CLK, TXD is its oldest bit |
| slvs_bist_checker | predictor, run and zero-state checks, counters and PASS on CLK_RX |
| slvs_bist_reset_sync | two flip-flops, asynchronous assertion and synchronous release |
| slvs_bist_cosim | co-simulation top only, see below |

| Port | Direction | Function |
|---|---|---|
| CLK | input | generator clock, one bit a period |
| CLK_RX | input | checker clock, RXD is sampled on its rising edge |
| RST_N | input | active low, asserts at once and releases after two edges of each clock |
| RXD | input | received bit |
| TXD | output | PRBS7 bit, launched on the rising edge of CLK |
| ERR_COUNT[7:0] | output | errors since reset, saturates at 255 |
| PASS | output | high once 150 bits and 60 transitions were checked with no error |

The generator resets to 1000000, which is the last bit of the run of seven ones. TXD stays high during reset, so the level that the link carries while the generator waits is itself part of the sequence.

The checker shifts every received bit into a seven-bit history. The first seven bits after the release only fill the history. They are neither judged nor counted as checked bits. Each later bit is checked, and it is an error when any of these holds:

- it differs from the prediction, history bit 7 XOR history bit 6,
- it extends a run of ones beyond seven or a run of zeros beyond six,
- the history is all zeros.

The run and zero-state checks catch a receiver stuck low, which the predictor alone accepts. A receiver stuck high or an inverted stream misses the prediction on every bit. One flipped bit gives three errors, as the bit passes through the newest position and then the two taps.

PASS rises after the 150th checked bit when at least 60 transitions were seen and no error occurred. It falls with the first error and stays low until reset. RST_N must be pulsed after LPBK changes.

### Latency

The checker synchronises to the stream by itself, so the latency from TXD to RXD need not be known. Because the reset level continues the run of seven ones, a bit may reach the sampling edge up to seven CLK_RX periods after the CLK edge that launched it. A longer latency makes the reset level look like a run of eight ones and costs one or two errors.

## Co-simulation build

`make rtl` compiles rtl/*.sv with `iverilog -g2012` into build/slvs_bist.vvp with slvs_bist_cosim as its root. Every file sets `timescale 1ps/1ps`, which d_cosim needs. ivlng.so and ivlng.vpi come from the ngspice installation.

slvs_bist_cosim wraps slvs_bist and retimes ERR_COUNT and PASS onto CLK, so every output changes on a CLK edge. d_cosim can drop an output change when outputs change at two instants within one analog step (see the failures below). The retiming delays ERR_COUNT and PASS by one CLK period. The stock flow and the Icarus benches use slvs_bist itself.

d_cosim maps the ports in declaration order, inputs first, and a vector with its most significant bit first, so ERR_COUNT[7] is the first of its eight connections.

## Harness

A deck includes the harness and instantiates it once:

```
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/bist.inc

xbist txd rxd clk clk_rx rst_n pass err0 err1 err2 err3 err4 err5 err6 err7 vdd_bench bist_harness ui={ui}
```

signoff inlines the harness, drops the standard-cell include and supplies the cells that the deck uses, and links build/slvs_bist.vvp into the run folder in place of `$ROOT/build/slvs_bist.vvp`. Run `make rtl` before signoff.

| Node | Function |
|---|---|
| txd | TXD after a kit buffer (sg13g2_buf_2), to the TXD pin of monlvs |
| rxd | from the RXD pin of monlvs, loaded by one sg13g2_dfrbpq_1 input and 20 fF |
| clk, clk_rx | clocks at the co-simulation inputs, each after a kit buffer |
| rst_n | reset at the co-simulation input, after a kit buffer |
| pass, err0 to err7 | outputs through dac_bridges, 0 V or VDD, VDD/2 when unknown |
| vdd_bench | ideal bench supply at {vdd} for the harness cells and other bench logic |

| Parameter | Default | Function |
|---|---|---|
| ui | 3.125n | bit time and clock period |
| rx_phase | 0 | delay of CLK_RX after CLK, from 0 to less than ui |
| reset_release | 14n | time at which RST_N rises |

The clock and reset sources have 50 ps edges. The bridges switch at VDD/2 with 10 ps of delay, the dac_bridges have 50 ps edges, and d_cosim has 50 ps of output delay. Each is set explicitly, because XSPICE defaults them to 1 ns. The adc_bridges have one threshold, so they never pass an unknown value to the logic.

At the operating point the co-simulation has not started, so txd sits low until reset loads the seed about 0.2 ns later. Judge nothing before reset_release.

PASS rises 161 CLK_RX periods after the release in the co-simulation build, plus the link latency. At 320 Mb/s with the defaults that is about 520 ns, so run a link deck for at least 570 ns (180 bits).

### Waveform file

The link measurement reads a text file that the deck writes in its run folder. The node names are the column names:

```
set wr_singlescale
set wr_vecnames
wrdata bist_waveforms.txt txd rxd clk clk_rx rst_n pass err0 err1 err2 err3 err4 err5 err6 err7
```

Name the nodes bare, because `v(txd)` gives a column named `v(txd)`. An optional power column is a vector made with `let pwr = ...` and added at the end of the list.

## Demonstration

Decks that close the loop digitally with one kit buffer from txd to rxd were run through `signoff sim` at tt, 180 bits at 320 Mb/s, one ngspice thread and a 20 ps maximum step.

| Case | ERR_COUNT | PASS | Run time |
|---|---|---|---|
| loopback | 0 | 1 (rises at 519 ns) | 64 s |
| RXD held low | 168 | 0 | 85 s |
| RXD held high | 168 | 0 | 84 s |
| inverted (kit inverter) | 168 | 0 | 73 s |
| loopback at 640 Mb/s, rx_phase = ui/2 | 0 | 1 | 74 s |

The failing cases count every checked bit. The run times of the failing cases were taken with two runs side by side.

## Failures met

### Lost TXD edge in d_cosim

With slvs_bist loaded directly and a 5 ps maximum step, the loopback deck counted errors from about 515 ns on (9 errors by the end), although the generator's state was correct in Icarus. TXD changed on CLK at the same instant as PASS changed on CLK_RX, and the analog TXD never saw that change. d_cosim writes a pending output at the start of a step and can write a second batch in the same call, which clears the changed flags of the first. The fix is slvs_bist_cosim, which makes every output change on CLK alone. With it the same deck at 5 ps passes, the stuck-high deck at 5 ps counts 168 errors, and TXD follows PRBS7 in every run above, including the stuck cases where ERR_COUNT changes on every bit.

### `checker` is a keyword

An instance named `checker` failed to parse in Icarus and Verilator, because `checker` is a SystemVerilog keyword. The instances are named prbs_generator and prbs_checker.

### `$isunknown` on a concatenation in Icarus 13

`if ($isunknown({a, b, c}))` is taken as true when every bit is known, while `$display` of the same call prints 0. A reset test must apply `$isunknown` to a packed vector variable, or use `^vector === 1'bx`.

### Maximum step from the print step

`tran 5p 570n` also caps ngspice's step at 5 ps. The loopback deck then took 2 min 17 s and wrote 32 MB of waveforms. With `tran 20p 570n` it took 64 s and 8.7 MB, and ngspice still shortens its step on the edges.
