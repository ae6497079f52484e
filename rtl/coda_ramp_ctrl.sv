// Conversion controller of Coda-Ramp.
// A 312-cycle frame counter runs the ramp reset, the sample switch and the test multiplexer from registers, and
// captures the cycle at which the two-flop-synchronised comparator first reads high. Test and enable are
// synchronised at cycles 250 and 256, so a selection made before cycle 250 is sampled in the same overhead. With
// enable low the frame finishes and the counter waits at cycle 256 with the ramp in reset; while it waits, both
// synchroniser stages are clocked every cycle and the selection is loaded as it leaves.

`timescale 1ps/1ps

module coda_ramp_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] test,
    input  logic       cmp,
    output logic       samp,
    output logic       ramp_rst,
    output logic [2:0] sel,       // {full scale, zero scale, input}, one-hot
    output logic [7:0] dout,
    output logic       valid,
    output logic       over
);

    localparam logic [8:0] LAST_COUNT = 9'd255;
    localparam logic [8:0] RESULT = 9'd256;
    localparam logic [8:0] SYNC_FIRST = 9'd250;
    localparam logic [8:0] SAMPLE_ON = 9'd258;
    localparam logic [8:0] SAMPLE_OFF = 9'd300;
    localparam logic [8:0] LAST_CYCLE = 9'd311;
    localparam logic [8:0] RAMP_START = 9'd307;   // ramp released four cycles before cycle 0

    // reset release
    logic reset_meta_n, reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_n, reset_meta_n} <= 2'b00;
        else        {reset_n, reset_meta_n} <= {reset_meta_n, 1'b1};

    // frame counter
    logic [8:0] cycle;
    logic       en_first, en_second;
    logic [1:0] test_first, test_second;
    logic       waiting, leaving;

    assign waiting = (cycle == RESULT) && !en_second;
    assign leaving = (cycle == RESULT) && en_second;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                 cycle <= RESULT;
        else if (waiting)             cycle <= cycle;
        else if (cycle == LAST_CYCLE) cycle <= '0;
        else                          cycle <= cycle + 1'b1;

    // test and enable synchroniser
    // Both stages run every cycle while the counter waits, so that a rising en is seen without cycle 250.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            {en_first, en_second}     <= 2'b00;
            {test_first, test_second} <= 4'b0000;
        end else begin
            if (cycle == SYNC_FIRST - 1 || waiting) begin
                en_first   <= en;
                test_first <= test;
            end
            if (cycle == RESULT - 1 || waiting) begin
                en_second   <= en_first;
                test_second <= test_first;
            end
        end

    // analog switch controls
    function automatic logic [2:0] selection(input logic [1:0] code);
        case (code)
            2'b01:   return 3'b010;
            2'b10:   return 3'b100;
            default: return 3'b001;
        endcase
    endfunction

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            samp     <= 1'b0;
            ramp_rst <= 1'b1;
            sel      <= 3'b001;
        end else begin
            if (cycle == SAMPLE_ON - 1)       samp <= 1'b1;
            else if (cycle == SAMPLE_OFF - 1) samp <= 1'b0;

            if (cycle == LAST_COUNT)          ramp_rst <= 1'b1;
            else if (cycle == RAMP_START)     ramp_rst <= 1'b0;

            if (cycle == RESULT - 1)          sel <= selection(test_first);
            else if (leaving)                 sel <= selection(test_second);
        end

    // comparator synchroniser and capture
    logic cmp_first, cmp_second;
    logic captured;
    logic [7:0] code;
    logic counting, found;

    assign counting = cycle <= LAST_COUNT;
    assign found    = counting && cmp_second && !captured;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {cmp_second, cmp_first} <= 2'b00;
        else          {cmp_second, cmp_first} <= {cmp_first, cmp};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            captured <= 1'b0;
            code     <= '0;
        end else if (cycle == LAST_CYCLE) begin
            captured <= 1'b0;
        end else if (found) begin
            captured <= 1'b1;
            code     <= cycle[7:0];
        end

    // result
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            dout  <= '0;
            over  <= 1'b0;
            valid <= 1'b0;
        end else begin
            valid <= cycle == LAST_COUNT;
            if (cycle == LAST_COUNT) begin
                dout <= captured ? code : 8'd255;
                over <= !(captured || found);
            end
        end

endmodule
