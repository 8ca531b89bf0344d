// PRBS7 generator
`timescale 1ps/1ps

module slvs_bist_generator #(
    // Last bit of the run of seven ones, so that the level held during reset
    // continues the sequence for up to seven bit times of link latency.
    parameter logic [6:0] SEED = 7'b1000000
) (
    input  logic clk,
    input  logic rst_n,
    output logic txd
);

    logic [6:0] state;

    // Shift with taps 7 and 6 (x^7 + x^6 + 1)
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= SEED;
        else
            state <= {state[5:0], state[6] ^ state[5]};
    end

    assign txd = state[6];

endmodule
