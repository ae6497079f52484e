// Gate-level testbench of the routed controller under the power deck's stimulus: en high, test 00 and a comparator
// that crosses at count 116 in every frame. It writes the activity of whole frames to a VCD for the power report.
`timescale 1ps/1ps

module controller_power_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b1;
    logic [1:0] test = 2'b00;
    logic cmp = 1'b0;
    logic samp, ramp_rst, valid, over;
    logic [2:0] sel;
    logic [7:0] dout;

    coda_ramp_ctrl dut (.*);

    // clock and reset as in the power deck
    initial begin
        #2950;
        forever begin
            clk = 1'b1;
            #1000 clk = 1'b0;
            #1000;
        end
    end

    initial #200000 rst_n = 1'b1;

    // comparator stand-in
    // The latch answers 0.45 ns after the rising clock, its delay at tt for a small input. It reads high from the
    // 117th rising edge after the ramp reset opens, which gives code 116 (0.25 V at tt), until the first edge
    // after the reset closes.
    localparam int CODE = 116;
    localparam int CROSSING = CODE + 1;
    localparam int CMP_DELAY = 450;

    int since_open = -1;

    always @(posedge clk) begin
        since_open <= ramp_rst ? -1 : since_open + 1;
        cmp <= #CMP_DELAY !ramp_rst && since_open + 1 >= CROSSING;
    end

    // checks
    int strobes = 0;
    int wrong_codes = 0;

    always @(negedge clk)
        if (valid) begin
            strobes++;
            if (strobes > 1 && (dout !== CODE || over !== 1'b0)) wrong_codes++;
        end

    // activity of whole frames, from one rising sample edge to another
    int settle_frames = 3;
    int frames = 10;
    string vcd = "controller_power.vcd";
    string sdf;

    initial begin
        if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, dut);
        void'($value$plusargs("vcd=%s", vcd));
        void'($value$plusargs("frames=%d", frames));
        repeat (settle_frames) @(posedge samp);
        $dumpfile(vcd);
        // the cell pins one level down, which the power report reads its activity from
        $dumpvars(2, dut);
        repeat (frames) @(posedge samp);
        $dumpflush;
        $display("recorded_frames = %0d", frames);
        $display("strobes = %0d", strobes);
        $display("wrong_codes = %0d", wrong_codes);
        $finish(0);
    end

    initial begin
        #1;
        repeat ((settle_frames + frames + 2) * 312 + 200) @(posedge clk);
        $display("the sample switch stopped before the frames were recorded");
        $fatal(1);
    end

endmodule
