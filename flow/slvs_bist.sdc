# slvs_bist constraints

# The flow reads ABC's clock period from this line alone
set clk_period 1.5625

# Clocks
# Both clocks run at the 640 Mb/s bit period, so the one netlist serves 320 Mb/s
# too. CLK_RX is the tester's copy of CLK, 1.06 ns late at the pins through the
# channel at 640 Mb/s (0.01 ns in loopback), modelled as a waveform offset. The
# two domains share no path inside the block, so any path found between them is
# a design error and is left timed to show up.
set rx_phase 1.06
create_clock -name CLK -period $clk_period [get_ports CLK]
create_clock -name CLK_RX -period $clk_period \
    -waveform [list $rx_phase [expr {$rx_phase + $clk_period / 2}]] [get_ports CLK_RX]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Input edges
set_input_transition 0.1 [get_ports {CLK CLK_RX RST_N RXD}]

# Reset
# RST_N is asynchronous to both clocks, and each domain releases it through its
# own two-flip-flop synchroniser.
set_false_path -from [get_ports RST_N]

# Reference flip-flops
# TXD's and RXD's delays are given from the clock pins of the flip-flops that
# launch TXD and sample RXD, so that the clock trees drop out of the link's
# budget the way they would on the die. Stop if either one is missing.
set tx_flop_clock [get_pins -of_objects \
    [get_cells -filter "full_name =~ prbs_generator.state?6?*"] -filter "name == CLK"]
set rx_flop_clock [get_pins -of_objects \
    [get_cells -filter "full_name =~ prbs_checker.received*"] -filter "name == CLK"]
if {[llength $tx_flop_clock] != 1 || [llength $rx_flop_clock] != 1} {
  error "slvs_bist.sdc: TXD or RXD flip-flop not found"
}

# TXD clock-to-output budget
# TXD must reach the port between tx_out_min and tx_out_max after CLK reaches
# the TXD flip-flop. The RXD delays below assume this window.
set tx_out_min 0.15
set tx_out_max 0.50

# TXD load
# The predriver's input inverter has 6 um of gate (4 um PMOS, 2 um NMOS, at
# 0.13 um), which is 9.1 fF at the 1.52 fF/um that the kit's Liberty gives
# sg13g2_inv_1 and sg13g2_inv_4. The drawn predriver adds 7.7 fF of TXD wiring,
# and 5 fF more stands for the wire to the transmitter.
set tx_load 0.022
set_load $tx_load [get_ports TXD]
set_output_delay -max [expr {$clk_period - $tx_out_max}] -clock CLK \
    -reference_pin $tx_flop_clock [get_ports TXD]
set_output_delay -min [expr {-$tx_out_min}] -clock CLK \
    -reference_pin $tx_flop_clock [get_ports TXD]

# RXD sampling window
# Margins of RXD around CLK_RX at the checker's input flip-flop, measured in the
# link_640 and link_loopback_640 transistor benches at their own phases, with the
# whole pair extracted: 0.612 ns of setup (link_loopback_640, ss_hot) and 0.609 ns of hold
# (link_loopback_640, ff_hot) at the least. The 320 Mb/s benches have larger
# margins on both sides.
set rx_setup_margin 0.612
set rx_hold_margin 0.609

# Bench TXD launch
# The benches launched TXD from an ideal co-simulated flip-flop 85 ps after
# their buffered CLK (bridge, co-simulation and DAC ramp), then through an
# sg13g2_buf_2 into the predriver, about 0.105 ns at the slow corner and
# 0.05 ns at the fast one. RXD moves one for one with the TXD launch, so the
# difference between tx_out and the bench's launch is added to both RXD
# delays, at the slow corner for setup and at the fast corner for hold. The
# benches buffered CLK and CLK_RX alike, and the CLK tree is taken to match the
# CLK_RX tree. Check their latencies after a change of floorplan.
set bench_launch_slow 0.19
set bench_launch_fast 0.135

set rxd_delay_max [expr {$clk_period - $rx_setup_margin + $tx_out_max - $bench_launch_slow}]
set rxd_delay_min [expr {$rx_hold_margin + $tx_out_min - $bench_launch_fast}]
set_input_delay -max $rxd_delay_max -clock CLK_RX \
    -reference_pin $rx_flop_clock [get_ports RXD]
set_input_delay -min $rxd_delay_min -clock CLK_RX \
    -reference_pin $rx_flop_clock [get_ports RXD]

# Result outputs
# ERR_COUNT and PASS are read by the tester once the run has ended. They are
# held to one CLK_RX period so that the flow still buffers them sensibly.
set_load 0.020 [get_ports {ERR_COUNT[*] PASS}]
set_output_delay 0 -clock CLK_RX [get_ports {ERR_COUNT[*] PASS}]
