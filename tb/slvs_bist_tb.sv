// slvs_bist self-checking testbench
`timescale 1ps/1ps

module slvs_bist_tb;

    localparam int PERIOD   = 3125;
    localparam int RX_PHASE = 560;

    // RST_N rises 1.5 ns after a CLK edge, as in the link harness at 320 Mb/s
    localparam int RELEASE  = 1500;
    localparam int RESET_PERIODS = 10;
    localparam int DEPTH    = 1024;

    localparam int SOURCE_LOOP     = 0;
    localparam int SOURCE_LOW      = 1;
    localparam int SOURCE_HIGH     = 2;
    localparam int SOURCE_INVERTED = 3;

    localparam int FILL_BITS        = 9;
    localparam int PASS_BITS        = 150;
    localparam int PASS_TRANSITIONS = 60;

    `include "slvs_bist_dut.svh"

    // Delay TXD by whole CLK periods, line[0] by one
    logic [7:0] line;
    int         source;
    int         latency;
    logic       flip;

    always @(posedge CLK)
        line <= {line[6:0], TXD};

    assign RXD = (source == SOURCE_LOW)      ? 1'b0 :
                 (source == SOURCE_HIGH)     ? 1'b1 :
                 (source == SOURCE_INVERTED) ? ~line[latency - 1] :
                                               line[latency - 1] ^ flip;

    // Record RXD, ERR_COUNT and PASS at every CLK_RX edge after the release.
    // stream[0] is RXD at the second edge, where the checker's synchroniser
    // lets it go, and the counters take stream[i] at edge i + 4.
    logic       released;
    int         rx_edges;
    logic       stream [0:DEPTH-1];
    logic [7:0] err_trace [0:DEPTH-1];
    logic       pass_trace [0:DEPTH-1];

    always @(posedge CLK_RX) begin
        if (released && rx_edges < DEPTH - 1) begin
            rx_edges = rx_edges + 1;
            if (rx_edges >= 2)
                stream[rx_edges - 2] = RXD;
            #100;
            err_trace[rx_edges] = ERR_COUNT;
            pass_trace[rx_edges] = PASS;
        end
    end

    // Record TXD in the middle of each bit
    int   tx_bits;
    logic tx_stream [0:DEPTH-1];

    always @(negedge CLK) begin
        if (released && tx_bits < DEPTH) begin
            tx_stream[tx_bits] = TXD;
            tx_bits = tx_bits + 1;
        end
    end

    // Judge one received bit by the rules of the checker
    function automatic logic model_error(int i);
        int   run;
        logic zeros;

        run = 1;
        while (run <= i && stream[i - run] == stream[i])
            run = run + 1;

        zeros = 1'b1;
        for (int back = 1; back <= 7; back++)
            if (stream[i - back] != 1'b0)
                zeros = 1'b0;

        return stream[i] != (stream[i - 7] ^ stream[i - 6])
               || run > (stream[i] ? 7 : 6)
               || zeros;
    endfunction

    int model_errors;
    int model_judged;

    // Compare the recorded outputs with the reference, edge by edge. PASS is
    // free at the edge that counts the 150th bit, because the checker may
    // register it there or one bit later.
    function automatic string compare_model(int last_edge);
        int   errors;
        int   judged;
        int   transitions;
        int   index;
        logic expected_pass;
        logic pass_free;

        errors = 0;
        judged = 0;
        transitions = 0;
        for (int edge_number = 1; edge_number <= last_edge; edge_number++) begin
            index = edge_number - 4;
            if (index >= FILL_BITS) begin
                judged = judged + 1;
                if (model_error(index))
                    errors = errors + 1;
                if (judged <= PASS_BITS && stream[index] != stream[index - 1])
                    transitions = transitions + 1;
            end

            pass_free = 1'b0;
            if (errors > 0 || judged < PASS_BITS)
                expected_pass = 1'b0;
            else if (judged == PASS_BITS)
                pass_free = 1'b1;
            else
                expected_pass = (transitions >= PASS_TRANSITIONS);

            if (err_trace[edge_number] !== 8'(errors > 255 ? 255 : errors))
                return $sformatf("ERR_COUNT %0d after CLK_RX edge %0d, reference %0d",
                                 err_trace[edge_number], edge_number,
                                 errors > 255 ? 255 : errors);
            if (!pass_free && pass_trace[edge_number] !== expected_pass)
                return $sformatf("PASS %b after CLK_RX edge %0d, reference %b (%0d bits judged, %0d errors)",
                                 pass_trace[edge_number], edge_number, expected_pass,
                                 judged, errors);
        end
        model_errors = errors;
        model_judged = judged;
        return "";
    endfunction

    // Report one case
    int cases_run;
    int cases_failed;

    task automatic report(input string name, input string reason);
        cases_run = cases_run + 1;
        if (reason == "") begin
            $display("case %s pass", name);
        end else begin
            cases_failed = cases_failed + 1;
            $display("case %s fail: %s", name, reason);
        end
    endtask

    // Hold RST_N low with the clocks running, then release it
    logic txd_low_in_reset;

    task automatic start(input int new_source, input int new_latency);
        #777;
        RST_N = 1'b0;
        released = 1'b0;
        #10;
        source = new_source;
        latency = new_latency;
        flip = 1'b0;
        txd_low_in_reset = 1'b0;

        repeat (RESET_PERIODS) begin
            @(negedge CLK);
            if (TXD !== 1'b1)
                txd_low_in_reset = 1'b1;
        end

        @(posedge CLK);
        #RELEASE;
        rx_edges = 0;
        tx_bits = 0;
        released = 1'b1;
        RST_N = 1'b1;
    endtask

    task automatic run_edges(input int count);
        repeat (count) @(posedge CLK_RX);
        #200;
    endtask

    // Step edge by edge, because the recorder counts an edge in the same time step
    task automatic wait_edge(input int edge_number);
        while (rx_edges < edge_number) begin
            @(posedge CLK_RX);
            #200;
        end
    endtask

    // Invert RXD for the bit recorded as stream[index]
    int flipped;

    task automatic flip_bit(input int index);
        wait_edge(index + 1);
        @(posedge CLK);
        flip <= 1'b1;
        @(posedge CLK_RX);
        #200;
        flipped = rx_edges - 2;
        @(posedge CLK);
        flip <= 1'b0;
    endtask

    function automatic string outputs_text();
        return $sformatf("ERR_COUNT %0d, PASS %b", ERR_COUNT, PASS);
    endfunction

    // Check the generator against x^7 + x^6 + 1
    task automatic generator_case();
        int    first;
        int    ones;
        string reason;

        start(SOURCE_LOOP, 1);
        while (tx_bits < 7 + 2 * 127 + 8)
            @(posedge CLK);

        reason = "";
        first = -1;
        for (int n = 0; n < 8 && first < 0; n++)
            if (tx_stream[n] === 1'b0)
                first = n - 1;

        ones = 0;
        for (int n = 0; n < 127; n++)
            if (tx_stream[first + n] === 1'b1)
                ones = ones + 1;

        if (txd_low_in_reset)
            reason = "TXD was not high throughout reset";
        else if (first < 0)
            reason = "TXD stayed high for eight bits after the release";
        else if ({tx_stream[first], tx_stream[first + 1], tx_stream[first + 2],
                  tx_stream[first + 3], tx_stream[first + 4], tx_stream[first + 5],
                  tx_stream[first + 6]} !== 7'b1000000)
            reason = "the first seven bits after the reset level are not 1000000";
        else if (ones != 64)
            reason = $sformatf("%0d ones in 127 bits, PRBS7 has 64", ones);
        else
            for (int n = first + 7; n < first + 7 + 2 * 127 && reason == ""; n++)
                if (tx_stream[n] !== (tx_stream[n - 7] ^ tx_stream[n - 6]))
                    reason = $sformatf("bit %0d after the seed is %b, x^7 + x^6 + 1 gives %b",
                                       n - first, tx_stream[n],
                                       tx_stream[n - 7] ^ tx_stream[n - 6]);
        report("generator_prbs7", reason);
    endtask

    // Loop RXD back through the delay line, which must pass
    task automatic loopback_case(input int delay);
        string reason;

        start(SOURCE_LOOP, delay);
        run_edges(220);
        reason = compare_model(rx_edges);
        if (reason == "" && (ERR_COUNT !== 8'd0 || PASS !== 1'b1))
            reason = $sformatf("%s after %0d judged bits, expected PASS high and no error (reference %0d errors)",
                               outputs_text(), model_judged, model_errors);
        report($sformatf("loopback_latency%0d", delay), reason);
    endtask

    // Hold RXD stuck or inverted, which must count errors and keep PASS low
    task automatic stuck_case(input string name, input int new_source);
        string reason;
        logic  pass_seen;

        start(new_source, 2);
        pass_seen = 1'b0;
        repeat (220) begin
            @(posedge CLK_RX);
            #200;
            if (PASS !== 1'b0)
                pass_seen = 1'b1;
        end
        reason = compare_model(rx_edges);
        if (reason == "" && pass_seen)
            reason = "PASS was not low throughout";
        else if (reason == "" && ERR_COUNT == 8'd0)
            reason = "no error counted";
        report(name, reason);
    endtask

    // Flip bits, which must be counted as the reference counts them
    task automatic flip_case(input string name, input int delay, input int first_index,
                             input int second_index);
        string reason;

        reason = "";
        start(SOURCE_LOOP, delay);
        flip_bit(first_index);
        if (flipped != first_index)
            reason = $sformatf("the flip reached stream bit %0d, not %0d", flipped, first_index);
        if (second_index >= 0) begin
            flip_bit(second_index);
            if (reason == "" && flipped != second_index)
                reason = $sformatf("the flip reached stream bit %0d, not %0d", flipped,
                                   second_index);
        end
        wait_edge(220);
        if (reason == "")
            reason = compare_model(rx_edges);
        if (reason == "" && ERR_COUNT != 8'(model_errors))
            reason = $sformatf("%s, reference %0d errors", outputs_text(), model_errors);
        else if (reason == "" && ERR_COUNT == 8'd0)
            reason = "no error counted for a flipped bit";
        $display("note %s: ERR_COUNT %0d, reference %0d errors", name, ERR_COUNT, model_errors);
        report(name, reason);
    endtask

    // Saturate ERR_COUNT, which must stop at 255 and never fall
    task automatic saturation_case();
        string reason;
        int    top_edges;
        int    fell_at;

        start(SOURCE_INVERTED, 3);
        run_edges(320);
        reason = compare_model(rx_edges);

        top_edges = 0;
        fell_at = 0;
        for (int k = 2; k <= rx_edges; k++) begin
            if (err_trace[k] < err_trace[k - 1] && fell_at == 0)
                fell_at = k;
            if (err_trace[k] == 8'd255)
                top_edges = top_edges + 1;
        end

        if (reason == "" && fell_at != 0)
            reason = $sformatf("ERR_COUNT fell after CLK_RX edge %0d", fell_at);
        else if (reason == "" && (ERR_COUNT !== 8'd255 || top_edges < 20))
            reason = $sformatf("%s, held at 255 for %0d edges, %0d errors in the reference",
                               outputs_text(), top_edges, model_errors);
        report("err_count_saturates", reason);
    endtask

    // Break a passing run, which must drop PASS at the first error for good
    task automatic pass_fall_case();
        string reason;
        logic  was_high;
        int    fall_edge;

        start(SOURCE_LOOP, 2);
        wait_edge(180);
        was_high = PASS;
        flip_bit(180);
        wait_edge(300);
        reason = compare_model(rx_edges);

        fall_edge = 0;
        for (int k = 180; k <= rx_edges; k++)
            if (fall_edge == 0 && pass_trace[k] === 1'b0)
                fall_edge = k;

        if (reason == "" && was_high !== 1'b1)
            reason = "PASS was not high before the flipped bit";
        else if (reason == "" && fall_edge != 180 + 2 + 2)
            reason = $sformatf("PASS fell after CLK_RX edge %0d, the flipped bit is counted at edge 184",
                               fall_edge);
        else if (reason == "" && PASS !== 1'b0)
            reason = "PASS rose again after the error";
        report("pass_falls_at_error", reason);
    endtask

    // Reset a failing run midway, after which a clean run must pass
    task automatic reset_case();
        string reason;

        reason = "";
        start(SOURCE_LOOP, 3);
        flip_bit(60);
        wait_edge(120);
        if (ERR_COUNT == 8'd0)
            reason = "no error before the reset, so the reset clears nothing";

        start(SOURCE_LOOP, 3);
        run_edges(220);
        if (reason == "")
            reason = compare_model(rx_edges);
        if (reason == "" && (ERR_COUNT !== 8'd0 || PASS !== 1'b1))
            reason = $sformatf("%s after the second release, expected PASS high and no error",
                               outputs_text());
        report("reset_mid_run", reason);
    endtask

    // Stop a runaway testbench on simulated time
    initial begin
        #(PERIOD * 40000);
        $display("note the testbench ran past %0d periods and was stopped", 40000);
        $fatal(1);
    end

    // Run the cases
    initial begin
        RST_N = 1'b0;
        released = 1'b0;
        source = SOURCE_LOOP;
        latency = 1;
        flip = 1'b0;
        cases_run = 0;
        cases_failed = 0;

        generator_case();

        for (int delay = 1; delay <= 7; delay++)
            loopback_case(delay);

        stuck_case("rxd_low", SOURCE_LOW);
        stuck_case("rxd_high", SOURCE_HIGH);
        stuck_case("rxd_inverted", SOURCE_INVERTED);

        // stream[i] is PRBS bit i - latency, counted from the seed's first bit, so PRBS
        // bits 121 to 127 are the run of seven ones and bits 128 to 133 the run of six zeros
        flip_case("flip_plain", 3, 40, -1);
        flip_case("flip_after_ones", 2, 2 + 128, -1);
        flip_case("flip_after_zeros", 4, 4 + 134, -1);
        flip_case("flip_in_fill", 1, 3, -1);
        flip_case("flip_two_apart", 5, 30, 90);

        saturation_case();
        pass_fall_case();
        reset_case();

        $display("cases run %0d", cases_run);
        $finish;
    end

endmodule
