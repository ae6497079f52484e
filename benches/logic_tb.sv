// Self-checking testbench of the controller around the real-number model: directed and random sequences of
// rst_n, en, test and vin, with every result checked against the code that the model expects for its sample.
`timescale 1ps/1ps

module logic_tb;

    localparam int FRAME = 312;
    localparam int RANDOM_FRAMES = 600;
    localparam int SEED = 20261;

    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b0;
    logic [1:0] test = 2'b00;
    real vin = 0.25, vzs = 0.1, vfs = 0.4;
    logic [7:0] dout;
    logic valid, over;

    coda_ramp_model adc (.*);

    always #1000 clk = ~clk;

    int failures = 0;
    int results = 0;
    int source_checks = 0;
    int over_results = 0;
    int zero_results = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("FAIL at %0t ps: %s", $time, message);
    endtask

    // samples
    // The hold node is read 1 ps after the sample switch opens, once the model has taken it.
    real sample_level;
    logic [2:0] sample_source;
    logic sample_fresh = 1'b0;

    always @(negedge adc.samp)
        if (rst_n) begin
            #1;
            sample_level = adc.held;
            sample_source = adc.held_source;
            sample_fresh = 1'b1;
        end

    always @(negedge rst_n) sample_fresh = 1'b0;

    // expected source
    // The datasheet discards the first two results after a change of test, so only later ones are held to
    // the new selection. A reset starts the count again. The mapping is kept apart from the controller's own,
    // so that a wrong selection there is caught.
    function automatic logic [2:0] source_of(input logic [1:0] code);
        case (code)
            2'b01:   return 3'b010;
            2'b10:   return 3'b100;
            default: return 3'b001;
        endcase
    endfunction

    int since_change = 0;
    logic [1:0] last_test = 2'b00;

    always @(test) begin
        if (source_of(test) != source_of(last_test)) since_change = 0;
        last_test = test;
    end

    always @(negedge rst_n) since_change = 0;

    // results
    longint cycle_count = 0;
    longint last_strobe = -1;

    always @(posedge clk) cycle_count++;

    always @(negedge rst_n) last_strobe = -1;

    always @(posedge valid) begin
        logic [8:0] expected;
        @(negedge clk);
        results++;
        if (!sample_fresh) begin
            fail("a result without a new sample");
        end else begin
            expected = adc.expected_result(sample_level);
            if ({over, dout} !== expected)
                fail($sformatf("held %.5f V: dout %0d over %b, the model expects %0d over %b", sample_level, dout,
                               over, expected[7:0], expected[8]));
            over_results += over;
            zero_results += dout == 0;
        end
        since_change++;
        if (since_change > 2) begin
            source_checks++;
            if (sample_source !== source_of(test))
                fail($sformatf("result %0d after a change of test reports source %b, test is %b", since_change,
                               sample_source, test));
        end
        sample_fresh = 1'b0;
    end

    // frame period
    // Consecutive results lie one frame apart once en has stayed high since a frame before the first of them.
    longint en_low_at = -1;
    longint en_high_at = -1;

    always @(negedge en) en_low_at = cycle_count;
    always @(posedge en) en_high_at = cycle_count;

    always @(posedge valid) begin
        if (last_strobe >= 0 && en && en_low_at < en_high_at && en_high_at + FRAME < last_strobe
            && cycle_count - last_strobe != FRAME)
            fail($sformatf("results %0d cycles apart with en high", cycle_count - last_strobe));
        last_strobe = cycle_count;
    end

    // stopped
    // With en low since before a frame began, or since the reset was released, nothing samples or strobes and
    // the ramp stays in reset.
    logic quiet = 1'b0;
    longint quiet_from = 0;

    always @(posedge rst_n) if (!en) quiet = 1'b1;
    always @(posedge en) quiet = 1'b0;

    always @(posedge clk)
        if (!en && en_low_at >= 0 && cycle_count - en_low_at > 2 * FRAME) quiet = 1'b1;

    always @(negedge clk)
        if (quiet && rst_n && (adc.samp || valid || !adc.ramp_rst))
            fail($sformatf("en low: samp %b valid %b ramp_rst %b", adc.samp, valid, adc.ramp_rst));

    // a restart must bring a result within two frames
    task automatic expect_result(input string what);
        int waited = 0;
        while (!valid && waited < 2 * FRAME + 10) begin
            @(negedge clk);
            waited++;
        end
        if (!valid) fail($sformatf("%s: no result within two frames", what));
        @(negedge clk);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // a cycle of a running frame, counted from the strobe at cycle 256
    task automatic to_cycle(input int cycle);
        @(posedge valid);
        cycles((cycle - 256 + FRAME) % FRAME);
        @(negedge clk);
    endtask

    task automatic results_after(input int count);
        repeat (count) @(posedge valid);
        @(negedge clk);
    endtask

    // directed sequences
    int step_cycles [6] = '{10, 257, 258, 280, 299, 300};
    int change_cycles [3] = '{100, 249, 260};

    task automatic directed();
        // reset with en low: nothing starts
        rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        cycles(3 * FRAME);

        // start, then vin stepped inside and outside the sample window
        en = 1'b1;
        expect_result("first result after en");
        foreach (step_cycles[k]) begin
            to_cycle(step_cycles[k]);
            vin = 0.1 + 0.3 * k / $size(step_cycles);
            results_after(1);
        end

        // test changes at cycles 100, 249 and 260
        foreach (change_cycles[k]) begin
            to_cycle(change_cycles[k]);
            test = test + 2'b01;
            results_after(3);
        end
        test = 2'b00;
        results_after(3);

        // over range both ways
        vin = 0.48;
        results_after(2);
        vin = 0.05;
        results_after(2);
        vin = 0.25;

        // stop at cycle 100 and restart
        to_cycle(100);
        en = 1'b0;
        cycles(4 * FRAME);
        en = 1'b1;
        expect_result("first result after a restart");
        results_after(1);

        // reset inside a count with en high, and reset with en low then start
        to_cycle(50);
        rst_n = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        expect_result("first result after a reset with en high");
        to_cycle(280);
        en = 1'b0;
        rst_n = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(2 * FRAME);
        en = 1'b1;
        expect_result("first result after a reset with en low");
        results_after(1);
    endtask

    // random sequences
    int seed = SEED;

    function automatic int below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    task automatic random_frames();
        int action;
        for (int frame = 0; frame < RANDOM_FRAMES; frame++) begin
            cycles(below(FRAME));
            action = below(100);
            if (action < 60) begin
                vin = 0.04 + 0.45 * below(10000) / 10000.0;
            end else if (action < 80) begin
                test = below(4);
            end else if (action < 88) begin
                en = 1'b0;
                cycles(below(4 * FRAME));
                en = 1'b1;
            end else if (action < 94) begin
                rst_n = 1'b0;
                cycles(1 + below(5));
                en = below(2);
                rst_n = 1'b1;
                cycles(below(2 * FRAME));
                en = 1'b1;
            end else begin
                vzs = 0.1 + 1e-4 * (below(11) - 5.0);
                vfs = 0.4 + 1e-4 * (below(11) - 5.0);
            end
        end
        cycles(3 * FRAME);
    endtask

    initial begin
        directed();
        random_frames();
        $display("results = %0d", results);
        $display("source_checks = %0d", source_checks);
        $display("over_results = %0d", over_results);
        $display("zero_results = %0d", zero_results);
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #2000us;
        $display("FAIL: the bench did not finish");
        $display("failures = %0d", failures + 1);
        $finish(0);
    end

endmodule
