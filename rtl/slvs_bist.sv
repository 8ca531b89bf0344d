// SLVS built-in self-test
`timescale 1ps/1ps

module slvs_bist (
    input  logic       CLK,
    input  logic       CLK_RX,
    input  logic       RST_N,
    input  logic       RXD,
    output logic       TXD,
    output logic [7:0] ERR_COUNT,
    output logic       PASS
);

    logic tx_rst_n;
    logic rx_rst_n;

    // Synchronise the reset release in each clock domain
    slvs_bist_reset_sync tx_reset (
        .clk        (CLK),
        .rst_n      (RST_N),
        .rst_sync_n (tx_rst_n)
    );

    slvs_bist_reset_sync rx_reset (
        .clk        (CLK_RX),
        .rst_n      (RST_N),
        .rst_sync_n (rx_rst_n)
    );

    slvs_bist_generator prbs_generator (
        .clk   (CLK),
        .rst_n (tx_rst_n),
        .txd   (TXD)
    );

    slvs_bist_checker prbs_checker (
        .clk       (CLK_RX),
        .rst_n     (rx_rst_n),
        .rxd       (RXD),
        .err_count (ERR_COUNT),
        .pass      (PASS)
    );

endmodule
