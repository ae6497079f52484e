// Reset test of the controller: every output is sampled every 100 ps, from the first picosecond of power-up
// through several resets and the frames after them, and any unknown bit is counted.
`timescale 1ps/1ps

module reset_tb;

    localparam int FRAME = 312;
    localparam int SEED = 4711;

    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b0;
    logic [1:0] test = 2'b00;
    logic cmp = 1'b0;
    logic samp, ramp_rst, valid, over;
    logic [2:0] sel;
    logic [7:0] dout;

    coda_ramp_ctrl dut (.*);

    always #1000 clk = ~clk;

    // power-up
    // rst_n is driven low at time 0 from an unknown level, as a reset pin is, so that the asynchronous reset
    // acts at once.
    initial rst_n = 1'b0;

    int unknown_outputs = 0;
    int samples = 0;
    logic done = 1'b0;

    initial begin
        #1;
        while (!done) begin
            samples++;
            // $isunknown on this concatenation misreads known values under Icarus 13
            if ((^{samp, ramp_rst, sel, dout, valid, over}) === 1'bx) begin
                if (unknown_outputs < 10)
                    $display("unknown output at %0t ps, rst_n %b: samp %b ramp_rst %b sel %b dout %b valid %b over %b",
                             $time, rst_n, samp, ramp_rst, sel, dout, valid, over);
                unknown_outputs++;
            end
            #100;
        end
    end

    // comparator stand-in
    // It toggles at random, also during reset, because the latch output is never held for the controller.
    int seed = SEED;

    function automatic int below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    always @(negedge clk) cmp <= below(4) == 0 ? ~cmp : cmp;

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // resets
    // Each reset starts at a random moment, between clock edges too, and lasts from under one cycle to
    // several, with en and test moving while it is held.
    initial begin
        cycles(4);
        test = 2'b10;
        en = 1'b1;
        cycles(6);
        rst_n = 1'b1;
        cycles(2 * FRAME);
        for (int k = 0; k < 40; k++) begin
            cycles(below(2 * FRAME));
            #(below(2000));
            rst_n = 1'b0;
            #(300 + below(6000));
            en = below(2);
            test = below(4);
            #(below(2000));
            rst_n = 1'b1;
            cycles(below(FRAME));
            en = 1'b1;
        end
        cycles(2 * FRAME);
        done = 1'b1;
        #200;
        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    initial begin
        #100ms;
        $display("FAIL: the reset test did not finish");
        $display("unknown_outputs = %0d", unknown_outputs + 1);
        $finish(0);
    end

endmodule
