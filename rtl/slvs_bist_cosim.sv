// SLVS self-test for co-simulation
`timescale 1ps/1ps

// d_cosim drops an output change when a second clock domain changes another
// output in the same analog step, so every output here changes on CLK alone.
module slvs_bist_cosim (
    input  logic       CLK,
    input  logic       CLK_RX,
    input  logic       RST_N,
    input  logic       RXD,
    output logic       TXD,
    output logic [7:0] ERR_COUNT,
    output logic       PASS
);

    logic [7:0] err_count;
    logic       pass;

    slvs_bist bist (
        .CLK       (CLK),
        .CLK_RX    (CLK_RX),
        .RST_N     (RST_N),
        .RXD       (RXD),
        .TXD       (TXD),
        .ERR_COUNT (err_count),
        .PASS      (pass)
    );

    // Retime the checker results onto CLK
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            ERR_COUNT <= '0;
            PASS      <= 1'b0;
        end else begin
            ERR_COUNT <= err_count;
            PASS      <= pass;
        end
    end

endmodule
