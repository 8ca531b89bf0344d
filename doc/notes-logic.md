# slvs_bist logic and its co-simulation harness

The self-test logic of monlvs is a PRBS7 generator on CLK and a checker on CLK_RX, written in SystemVerilog under rtl/. The transistor link benches run it in ngspice through d_cosim and Icarus Verilog, with the harness in benches/bist.inc on the bench side of the digital pins.

## Logic

| Module | Content |
|---|---|
| slvs_bist | top: ports below, one reset synchroniser in each clock domain |
| slvs_bist_generator | 7-bit LFSR of x^7 + x^6 + 1 on CLK, TXD is its oldest bit |
| slvs_bist_checker | input flip-flop, predictor, run and zero-state checks, verdict register, counters and PASS on CLK_RX |
| slvs_bist_reset_sync | two flip-flops, asynchronous assertion and synchronous release |
| slvs_bist_cosim | co-simulation top only, see below |

| Port | Direction | Function |
|---|---|---|
| CLK | input | generator clock, one bit a period |
| CLK_RX | input | checker clock, RXD is sampled on its rising edge by one flip-flop |
| RST_N | input | active low, asserts at once and releases after two edges of each clock |
| RXD | input | received bit |
| TXD | output | PRBS7 bit, launched on the rising edge of CLK |
| ERR_COUNT[7:0] | output | errors since reset, saturates at 255 |
| PASS | output | high once 150 bits and 60 transitions were checked with no error |

The generator resets to 1000000, which is the last bit of the run of seven ones. TXD stays high during reset, so the level that the link carries while the generator waits is itself part of the sequence.

RXD goes to exactly one flip-flop on CLK_RX and to nothing else, so the setup and hold window that RXD must respect around each CLK_RX edge is that flip-flop's own. The flip-flop has no reset, because a reset to zero would put a false zero into the history at the release. While RST_N is low it keeps sampling the level that the link holds.

The checker shifts every bit from the input flip-flop into a seven-bit history. The first nine bits after the release only fill the history. They are neither judged nor counted as checked bits. Each later bit is checked, and it is an error when any of these holds:

- it differs from the prediction, history bit 7 XOR history bit 6,
- it extends a run of ones beyond seven or a run of zeros beyond six,
- the history is all zeros.

The verdict of each bit (judged, error, transition) is registered, and the counters and PASS act on the registered verdict one CLK_RX period later. This keeps the predictor and the run counter out of the paths into ERR_COUNT and PASS.

The run and zero-state checks catch a receiver stuck low, which the predictor alone accepts. A receiver stuck high or an inverted stream misses the prediction on every bit. A flipped bit usually gives three errors, as it passes through the newest position and then the two taps. The logic bench counts them exactly: a flip inside the fill gives two, and a flip of the one that follows the run of six zeros gives eight, because the zero-state check then fires on the next bits as well.

PASS rises after the 150th checked bit when at least 60 transitions were seen and no error occurred. It falls with the first error and stays low until reset. RST_N must be pulsed after LPBK changes.

### Latency

The checker synchronises to the stream by itself, so the latency from TXD to RXD need not be known. The latency L is counted in whole bits, from the CLK edge that launches a bit to the CLK edge paired with the CLK_RX edge that samples it at the RXD port, where a CLK_RX edge is paired with the CLK edge at or just before it. The link measurement counts it the same way.

Because the reset level continues the run of seven ones, the history sees the reset level for L + 1 bits, one bit more than the latency because of the input flip-flop. The checker leaves reset on a CLK_RX edge and the generator on a CLK edge. When RST_N rises between a CLK edge and the CLK_RX edge that follows it, the checker leaves reset one period ahead and sees one more bit of the reset level. Only the last seven of those ones can belong to PRBS7, and the nine fill bits absorb the rest, so the checker accepts a latency of:

| Release of RST_N | Latency accepted |
|---|---|
| between a CLK_RX edge and the next CLK edge | up to 8 bits |
| between a CLK edge and the next CLK_RX edge | up to 7 bits |

A longer latency makes the reset level look like a run of more than seven ones in a judged bit and costs one error or more, so PASS stays low. With seven fill bits the checker accepted only 6 and 5 bits, and the logic bench's loopback case at a latency of seven bits failed with one error, so the fill was lengthened to nine bits. In the harness RST_N rises at 14 ns. At 320 Mb/s that lies 1.5 ns after a CLK edge, so a CLK_RX phase above 1.5 ns gives the second row. At 640 Mb/s it lies just before a CLK edge, and the first row applies at any phase below 1.5 ns.

These reaches hold when the bits that reach the checker after reset are the reset level, which the generator drives from the moment RST_N falls and the link delivers L bits later. When the link carried other bits before the reset, as it does after traffic or a change of LPBK, and RST_N is low for fewer periods than the latency, bits sent before the reset can reach the judged bits and count as errors. So RST_N must be held low for at least two periods of each clock and for at least as many periods as the latency. The logic bench holds it low for ten periods, longer than any latency that it runs.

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

The link decks set rx_phase from rx_phase_320 or rx_phase_640 in benches/link.inc, the tester's setting for each rate, which is the same at every corner and in both modes.

The clock and reset sources have 50 ps edges. The bridges switch at VDD/2 with 10 ps of delay, the dac_bridges have 50 ps edges, and d_cosim has 50 ps of output delay. Each is set explicitly, because XSPICE defaults them to 1 ns. The adc_bridges have one threshold, so they never pass an unknown value to the logic.

At the operating point the co-simulation has not started, so txd sits low until reset loads the seed about 0.2 ns later. Judge nothing before reset_release.

PASS rises on the 164th CLK edge after the release of RST_N in the co-simulation build: two edges for the synchroniser, nine to fill the history, 150 checked bits, one for the verdict register, one for PASS and one for the retiming onto CLK. It does not depend on the link latency, and a CLK_RX phase that makes the checker leave reset one period ahead moves it one period earlier. With seven fill bits PASS rose in the link decks at 518.9 ns at 320 Mb/s and at 265.8 ns at 640 Mb/s, at tt and at ss_hot alike. Nine fill bits move it two periods later, to about 525 ns and 269 ns, so run a link deck for at least 570 ns or 300 ns.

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

The failing cases count every checked bit. The run times of the failing cases were taken with two runs side by side. These runs were made before the input flip-flop and the verdict register were added.

The checker with both was run in Icarus alone, through slvs_bist_cosim, with RXD driven as TXD after a transport delay and 200 bits after the release:

| Case | ERR_COUNT | PASS |
|---|---|---|
| latency 1 to 6 at 320 Mb/s, CLK_RX 0 to 3 ns after CLK | 0 | 1 |
| latency 7 at 320 Mb/s | 1 | 0 |
| latency 8 at 320 Mb/s | 2 | 0 |
| latency 1 to 5 at 640 Mb/s, CLK_RX half a UI after CLK, released one period ahead | 0 | 1 |
| latency 6 at 640 Mb/s, released one period ahead | 1 | 0 |
| RXD held low, held high and inverted | 190 | 0 |

PASS rose 161 periods after the first CLK edge after the release in every passing case, one period later than before the verdict register.

## Failures met

### Lost TXD edge in d_cosim

With slvs_bist loaded directly and a 5 ps maximum step, the loopback deck counted errors from about 515 ns on (9 errors by the end), although the generator's state was correct in Icarus. TXD changed on CLK at the same instant as PASS changed on CLK_RX, and the analog TXD never saw that change. d_cosim writes a pending output at the start of a step and can write a second batch in the same call, which clears the changed flags of the first. The fix is slvs_bist_cosim, which makes every output change on CLK alone. With it the same deck at 5 ps passes, the stuck-high deck at 5 ps counts 168 errors, and TXD follows PRBS7 in every run above, including the stuck cases where ERR_COUNT changes on every bit.

### Latency reach depends on the release

The checker was documented as accepting a latency of up to seven bits. In the Icarus runs above, the checker without the input flip-flop passed at seven bits when both domains left reset in the same period, but failed at seven bits with one error when the checker left reset one period ahead, at 640 Mb/s with CLK_RX half a UI late. The reach is one bit shorter in that case, and one bit shorter again with the input flip-flop. The latency section now gives both.

With the input flip-flop the reach fell to six bits, below the one to seven that the link measurement accepts. The self-checking logic bench showed it: its loopback case at seven bits counted one error, because the reset level reached the first judged bit as an eighth one. The fix is a fill of nine bits, two more than the history needs, so that every one of the reset level beyond the last seven lies in the fill. All nineteen cases of the logic bench then pass, and the checker_tap patch was regenerated for the new lines.

### `checker` is a keyword

An instance named `checker` failed to parse in Icarus and Verilator, because `checker` is a SystemVerilog keyword. The instances are named prbs_generator and prbs_checker.

### `$isunknown` on a concatenation in Icarus 13

`if ($isunknown({a, b, c}))` is taken as true when every bit is known, while `$display` of the same call prints 0. A reset test must apply `$isunknown` to a packed vector variable, or use `^vector === 1'bx`.

### Maximum step from the print step

`tran 5p 570n` also caps ngspice's step at 5 ps. The loopback deck then took 2 min 17 s and wrote 32 MB of waveforms. With `tran 20p 570n` it took 64 s and 8.7 MB, and ngspice still shortens its step on the edges.
