// PRBS7 checker
`timescale 1ps/1ps

module slvs_bist_checker #(
    parameter int PASS_BITS        = 150,
    parameter int PASS_TRANSITIONS = 60
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rxd,
    output logic [7:0] err_count,
    output logic       pass
);

    logic       received;     // RXD as sampled at the port
    logic [6:0] history;      // history[0] is the newest bit
    logic [3:0] fill;
    logic [3:0] run_length;
    logic       judged;
    logic       judged_error;
    logic       judged_transition;
    logic [7:0] checked;
    logic [5:0] transitions;
    logic       failed;

    logic       filled;
    logic       predicted;
    logic       repeated;
    logic [3:0] next_run;
    logic       run_error;
    logic       zero_state;
    logic       bit_error;

    // Sample RXD in one flip-flop, so that its setup window is that flip-flop's
    // alone. It has no reset: while RST_N is low it keeps sampling the level
    // that the link holds, which continues the run of seven ones.
    always_ff @(posedge clk)
        received <= rxd;

    // Predict from taps 7 and 6 of the received history. Nine bits fill it,
    // not seven, because at a latency of seven bits the level that the link
    // held during reset reaches the checker as eight or nine ones, which no
    // PRBS7 segment holds.
    assign filled    = (fill == 4'd9);
    assign predicted = history[6] ^ history[5];

    // Track the run of equal bits, which PRBS7 limits to 7 ones and 6 zeros
    assign repeated  = (fill != 4'd0) && (received == history[0]);
    assign next_run  = !repeated ? 4'd1 : (run_length == 4'd15) ? run_length : run_length + 4'd1;
    assign run_error = received ? (next_run > 4'd7) : (next_run > 4'd6);

    // Catch a receiver stuck low, which the predictor alone accepts
    assign zero_state = (history == 7'd0);

    assign bit_error = received != predicted || run_error || zero_state;

    // Judge each bit and register the verdict before the counters
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history           <= '0;
            fill              <= '0;
            run_length        <= '0;
            judged            <= 1'b0;
            judged_error      <= 1'b0;
            judged_transition <= 1'b0;
        end else begin
            history           <= {history[5:0], received};
            run_length        <= next_run;
            judged            <= filled;
            judged_error      <= filled && bit_error;
            judged_transition <= filled && !repeated;

            // Fill the predictor without judging these bits
            if (!filled)
                fill <= fill + 4'd1;
        end
    end

    // Count judged bits and errors
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            checked     <= '0;
            transitions <= '0;
            failed      <= 1'b0;
            err_count   <= '0;
            pass        <= 1'b0;
        end else if (judged) begin
            if (checked != 8'(PASS_BITS))
                checked <= checked + 8'd1;
            if (judged_transition && transitions != 6'(PASS_TRANSITIONS))
                transitions <= transitions + 6'd1;

            if (judged_error) begin
                failed <= 1'b1;
                pass   <= 1'b0;
                if (err_count != 8'hff)
                    err_count <= err_count + 8'd1;
            end else begin
                pass <= !failed && checked == 8'(PASS_BITS)
                        && transitions == 6'(PASS_TRANSITIONS);
            end
        end
    end

endmodule
