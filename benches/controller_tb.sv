// Directed testbench of the conversion controller: stop and restart with en, reset with en low, test changes at
// several cycles, no crossing, and unknown outputs after reset. A comparator stand-in rises a set number of cycles
// after the ramp reset opens.
`timescale 1ps/1ps

module controller_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic [1:0] test = 2'b00;
    logic cmp = 1'b0;
    logic samp, ramp_rst, valid, over;
    logic [2:0] sel;
    logic [7:0] dout;

    coda_ramp_ctrl dut (.*);

    always #1000 clk = ~clk;

    int failures = 0;
    int unknown_outputs = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0t ps: %s", $time, message);
    endtask

    // comparator stand-in
    int crossing = 100;    // cycles after the ramp reset opens; negative for no crossing
    int since_open = -1;

    always @(posedge clk) begin
        if (ramp_rst) since_open <= -1;
        else since_open <= since_open + 1;
    end

    always @(negedge clk)
        cmp <= crossing >= 0 && since_open + 1 >= crossing;

    // unknown outputs after reset
    always @(posedge clk)
        if (rst_n && (^{samp, ramp_rst, sel, dout, valid, over}) === 1'bx) begin
            if (unknown_outputs == 0) $display("unknown output at %0t ps: %b %b %b %b %b %b", $time, samp, ramp_rst, sel, dout, valid, over);
            unknown_outputs++;
        end

    // selection and strobes
    logic [2:0] sampled_sel;
    int strobes = 0;

    always @(negedge clk) begin
        if (samp) sampled_sel <= sel;
        if (valid) strobes++;
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic expect_strobe(input int limit, input logic [7:0] code, input logic is_over,
                                 input logic [2:0] source, input string what);
        int waited = 0;
        while (!valid && waited < limit) begin
            @(negedge clk);
            waited++;
        end
        if (!valid) begin
            fail($sformatf("%s: no strobe within %0d cycles", what, limit));
            return;
        end
        if (dout !== code || over !== is_over)
            fail($sformatf("%s: dout %0d over %b, expected %0d over %b", what, dout, over, code, is_over));
        if (sampled_sel !== source)
            fail($sformatf("%s: sampled selection %b, expected %b", what, sampled_sel, source));
        @(negedge clk);
    endtask

    task automatic expect_quiet(input int count, input string what);
        int samples = 0, results = 0;
        repeat (count) begin
            @(negedge clk);
            samples += samp;
            results += valid;
        end
        if (samples || results || !ramp_rst)
            fail($sformatf("%s: %0d sample cycles, %0d strobes, ramp reset %b while stopped", what, samples, results,
                           ramp_rst));
    endtask

    // a cycle of the frame counter, at the falling edge inside it
    task automatic to_cycle(input int cycle);
        do @(negedge clk); while (dut.cycle != cycle);
    endtask

    // The ramp opens four cycles before the count starts, and the synchroniser adds two.
    localparam int LATENCY = 2 - 4;
    localparam logic [2:0] INPUT = 3'b001, ZERO_SCALE = 3'b010, FULL_SCALE = 3'b100;

    initial begin
        // reset with en low: nothing starts
        test = 2'b01;
        cycles(5);
        rst_n = 1'b1;
        expect_quiet(1000, "reset with en low");

        // en rises: the first result belongs to the first sample
        en = 1'b1;
        expect_strobe(700, 8'd100 + LATENCY, 1'b0, ZERO_SCALE, "first conversion after en");

        // a change at cycle 100: the second result after it has the new selection
        to_cycle(100);
        test = 2'b10;
        expect_strobe(320, 8'd100 + LATENCY, 1'b0, ZERO_SCALE, "result after a change at cycle 100");
        expect_strobe(320, 8'd100 + LATENCY, 1'b0, FULL_SCALE, "second result after a change at cycle 100");

        // a change at cycle 249 still makes the sample of its frame
        to_cycle(249);
        test = 2'b00;
        crossing = 37;
        expect_strobe(320, 8'd100 + LATENCY, 1'b0, FULL_SCALE, "result after a change at cycle 249");
        expect_strobe(320, 8'd37 + LATENCY, 1'b0, INPUT, "second result after a change at cycle 249");

        // a change after the strobe misses the sample of its frame
        to_cycle(260);
        test = 2'b01;
        expect_strobe(320, 8'd37 + LATENCY, 1'b0, INPUT, "result after a change at cycle 260");
        expect_strobe(320, 8'd37 + LATENCY, 1'b0, ZERO_SCALE, "second result after a change at cycle 260");

        // no crossing
        crossing = -1;
        expect_strobe(320, 8'd255, 1'b1, ZERO_SCALE, "missing crossing");
        crossing = 200;

        // en falls at cycle 100: the frame finishes and the controller waits
        to_cycle(100);
        en = 1'b0;
        expect_strobe(320, 8'd200 + LATENCY, 1'b0, ZERO_SCALE, "last result after en falls");
        expect_quiet(2000, "stopped by en");

        // en rises again: conversions resume without a reset
        en = 1'b1;
        expect_strobe(700, 8'd200 + LATENCY, 1'b0, ZERO_SCALE, "first result after en rises again");
        expect_strobe(320, 8'd200 + LATENCY, 1'b0, ZERO_SCALE, "second result after en rises again");

        // reset inside a count with en high restarts at cycle 256
        to_cycle(50);
        rst_n = 1'b0;
        cycles(3);
        rst_n = 1'b1;
        expect_strobe(700, 8'd200 + LATENCY, 1'b0, ZERO_SCALE, "first result after a reset with en high");

        $display("strobes = %0d", strobes);
        $display("directed_failures = %0d", failures);
        $display("directed_unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    initial begin
        #100ms;
        $display("FAIL: the bench did not finish");
        $display("directed_failures = %0d", failures + 1);
        $finish(0);
    end

endmodule
