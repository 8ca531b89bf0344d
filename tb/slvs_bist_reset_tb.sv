// slvs_bist reset test
`timescale 1ps/1ps

module slvs_bist_reset_tb;

    localparam int PERIOD   = 3125;
    localparam int RX_PHASE = 560;
    localparam int RELEASE  = 1500;

    // Registers of the DUT are left at the simulator's X, so nothing here
    // may reach into it or give its variables an initial value.
    `include "slvs_bist_dut.svh"

    // Drive RXD with a known pattern of two ones and a zero
    int bit_number;

    always @(posedge CLK) begin
        RXD <= (bit_number % 3) != 2;
        bit_number <= bit_number + 1;
    end

    // Count output bits that are neither 0 nor 1
    function automatic int unknown_bits(logic [9:0] outputs);
        int count;

        count = 0;
        for (int i = 0; i < 10; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count = count + 1;
        return count;
    endfunction

    function automatic string unknown_names(logic [9:0] outputs);
        string names;

        names = "";
        if (outputs[9] !== 1'b0 && outputs[9] !== 1'b1)
            names = {names, " TXD"};
        for (int i = 7; i >= 0; i--)
            if (outputs[i + 1] !== 1'b0 && outputs[i + 1] !== 1'b1)
                names = {names, $sformatf(" ERR_COUNT[%0d]", i)};
        if (outputs[0] !== 1'b0 && outputs[0] !== 1'b1)
            names = {names, " PASS"};
        return names;
    endfunction

    logic [9:0] outputs;
    int         unknown_before;
    int         unknown_now;
    int         worst;
    string      worst_names;

    assign outputs = {TXD, ERR_COUNT, PASS};

    initial begin
        RST_N = 1'b1;

        // Run the clocks before any reset
        repeat (8) @(posedge CLK);
        #1000;
        unknown_before = unknown_bits(outputs);
        $display("reset unknown_before %0d", unknown_before);

        // Assert RST_N between clock edges, then release it after a CLK_RX edge
        #777;
        RST_N = 1'b0;
        repeat (6) @(posedge CLK);
        #RELEASE;
        RST_N = 1'b1;

        // Count unknown outputs at every CLK_RX edge from the fourth to the twentieth
        repeat (3) @(posedge CLK_RX);
        worst = 0;
        worst_names = "";
        repeat (17) begin
            @(posedge CLK_RX);
            #200;
            unknown_now = unknown_bits(outputs);
            if (unknown_now > worst) begin
                worst = unknown_now;
                worst_names = unknown_names(outputs);
            end
        end

        if (worst > 0)
            $display("note unknown after reset:%s", worst_names);
        $display("reset unknown_outputs %0d", worst);
        $finish;
    end

endmodule
