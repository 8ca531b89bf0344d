* slvs_bist co-simulation harness

.subckt bist_harness txd rxd clk clk_rx rst_n pass err0 err1 err2 err3 err4 err5 err6 err7 vdd_bench
+ params: ui=3.125n rx_phase=0 reset_release=14n

* bench supply
vbench vdd_bench 0 {vdd}

* clocks from 50 ps edges through kit buffers
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p {ui/2-50p} {ui})
xclk_buffer clk clk_source vdd_bench 0 sg13g2_buf_2
vclk_rx clk_rx_source 0 pulse(0 {vdd} {rx_phase} 50p 50p {ui/2-50p} {ui})
xclk_rx_buffer clk_rx clk_rx_source vdd_bench 0 sg13g2_buf_2

* reset released at reset_release
vreset rst_n_source 0 pwl(0 0 {reset_release} 0 {reset_release+50p} {vdd})
xreset_buffer rst_n rst_n_source vdd_bench 0 sg13g2_buf_2

* receive load of one flip-flop input and 20 fF
xrxd_load rxd_sampled clk_rx rxd rst_n vdd_bench 0 sg13g2_dfrbpq_1
crxd_load rxd 0 20f

* XSPICE gives every bridge and the co-simulation 1 ns of delay unless told
* otherwise, so each delay is set here.
aclk [clk clk_rx rst_n rxd] [clk_d clk_rx_d rst_n_d rxd_d] bist_sense
.model bist_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic in Icarus
.model slvs_bist_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/slvs_bist.vvp"] delay=50p
abist [clk_d clk_rx_d rst_n_d rxd_d] [txd_d err7_d err6_d err5_d err4_d err3_d err2_d err1_d err0_d pass_d]
+ slvs_bist_logic

* digital to analog
adrive [txd_d pass_d err0_d err1_d err2_d err3_d err4_d err5_d err6_d err7_d]
+ [txd_source pass err0 err1 err2 err3 err4 err5 err6 err7] bist_drive
.model bist_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p

* transmit data through a kit buffer
xtxd_buffer txd txd_source vdd_bench 0 sg13g2_buf_2

.ends
