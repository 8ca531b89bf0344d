* slvs_bist co-simulation harness for two links

* A second d_cosim instance of the same or of another vvp stops ngspice ("This VVP simulation
* has already run and can not be reused", then a crash), so both copies of the logic run in
* one top, slvs_bist_cosim_pair. The links share CLK, CLK_RX and RST_N.
.subckt bist_pair_harness txd_a rxd_a pass_a err0_a err1_a err2_a err3_a err4_a err5_a err6_a err7_a
+ txd_b rxd_b pass_b err0_b err1_b err2_b err3_b err4_b err5_b err6_b err7_b clk clk_rx rst_n vdd_bench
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

* receive loads of one flip-flop input and 20 fF on each link
xrxd_load_a rxd_sampled_a clk_rx rxd_a rst_n vdd_bench 0 sg13g2_dfrbpq_1
crxd_load_a rxd_a 0 20f
xrxd_load_b rxd_sampled_b clk_rx rxd_b rst_n vdd_bench 0 sg13g2_dfrbpq_1
crxd_load_b rxd_b 0 20f

* analog to digital, every delay set
aclk [clk clk_rx rst_n rxd_a rxd_b] [clk_d clk_rx_d rst_n_d rxd_a_d rxd_b_d] bist_sense
.model bist_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* both copies of the logic in Icarus
.model slvs_bist_pair_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/slvs_bist_pair.vvp"]
+ delay=50p
abist [clk_d clk_rx_d rst_n_d rxd_a_d rxd_b_d]
+ [txd_a_d err7_a_d err6_a_d err5_a_d err4_a_d err3_a_d err2_a_d err1_a_d err0_a_d pass_a_d
+ txd_b_d err7_b_d err6_b_d err5_b_d err4_b_d err3_b_d err2_b_d err1_b_d err0_b_d pass_b_d]
+ slvs_bist_pair_logic

* digital to analog
adrive [txd_a_d pass_a_d err0_a_d err1_a_d err2_a_d err3_a_d err4_a_d err5_a_d err6_a_d err7_a_d
+ txd_b_d pass_b_d err0_b_d err1_b_d err2_b_d err3_b_d err4_b_d err5_b_d err6_b_d err7_b_d]
+ [txd_a_source pass_a err0_a err1_a err2_a err3_a err4_a err5_a err6_a err7_a
+ txd_b_source pass_b err0_b err1_b err2_b err3_b err4_b err5_b err6_b err7_b] bist_drive
.model bist_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p

* transmit data through kit buffers
xtxd_buffer_a txd_a txd_a_source vdd_bench 0 sg13g2_buf_2
xtxd_buffer_b txd_b txd_b_source vdd_bench 0 sg13g2_buf_2

.ends
