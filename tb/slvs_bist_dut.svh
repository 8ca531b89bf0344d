// slvs_bist under test with its clocks
// Included inside a testbench module that sets PERIOD and RX_PHASE.

    logic       CLK;
    logic       CLK_RX;
    logic       RST_N;
    logic       RXD;
    logic       TXD;
    logic [7:0] ERR_COUNT;
    logic       PASS;

    slvs_bist dut (
        .CLK       (CLK),
        .CLK_RX    (CLK_RX),
        .RST_N     (RST_N),
        .RXD       (RXD),
        .TXD       (TXD),
        .ERR_COUNT (ERR_COUNT),
        .PASS      (PASS)
    );

    // Run CLK, and CLK_RX as a delayed copy
    always begin
        CLK = 1'b1;
        #(PERIOD - PERIOD / 2);
        CLK = 1'b0;
        #(PERIOD / 2);
    end

    always @(CLK)
        CLK_RX <= #RX_PHASE CLK;
