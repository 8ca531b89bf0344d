// SLVS self-test pair for co-simulation
`timescale 1ps/1ps

// One d_cosim instance of Icarus can run in an ngspice run, so two links that
// are judged side by side share this top. Both copies take the same CLK, so
// every output still changes on CLK alone.
module slvs_bist_cosim_pair (
    input  logic       CLK,
    input  logic       CLK_RX,
    input  logic       RST_N,
    input  logic       RXD_A,
    input  logic       RXD_B,
    output logic       TXD_A,
    output logic [7:0] ERR_COUNT_A,
    output logic       PASS_A,
    output logic       TXD_B,
    output logic [7:0] ERR_COUNT_B,
    output logic       PASS_B
);

    slvs_bist_cosim link_a (
        .CLK       (CLK),
        .CLK_RX    (CLK_RX),
        .RST_N     (RST_N),
        .RXD       (RXD_A),
        .TXD       (TXD_A),
        .ERR_COUNT (ERR_COUNT_A),
        .PASS      (PASS_A)
    );

    slvs_bist_cosim link_b (
        .CLK       (CLK),
        .CLK_RX    (CLK_RX),
        .RST_N     (RST_N),
        .RXD       (RXD_B),
        .TXD       (TXD_B),
        .ERR_COUNT (ERR_COUNT_B),
        .PASS      (PASS_B)
    );

endmodule
