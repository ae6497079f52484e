// Conversion controller of Coda-Ramp.
// A 312-cycle frame counter runs the ramp reset, the sample switch and the test multiplexer from registers, and
// captures the cycle at which the two-flop-synchronised comparator first reads high. Test and enable are
// synchronised at cycles 250 and 256, and with enable low the counter waits at cycle 256 with the ramp in reset.
// To save clock power, only the low three count bits, the comparator synchroniser and one flag see every clock
// edge. Everything else sits behind three kit clock gates: one for the upper count bits, one opened by the
// capture, and one on the six overhead cycles in which a result, switch or synchroniser register changes.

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

    // The free-running clock drives six flops: count_low[2:0], cmp_first, cmp_second and overhead.

    logic       reset_meta_n, reset_n;
    logic [8:0] cycle;
    logic [2:0] count_low;
    logic [5:0] count_high;
    logic       count_open, count_clk;
    logic       overhead, overhead_clk;   // overhead: an overhead register loads at the end of this cycle
    logic       waiting;                  // held at cycle 256 with en low
    logic       at_sync_first, at_last_count, at_result, at_sample_on, at_sample_off, at_ramp_start;
    logic       leaving;
    logic       en_first;
    logic [1:0] test_first, test_second;
    logic       cmp_first, cmp_second;
    logic       captured, found, capture_open, capture_clk;
    logic [7:0] code;

    // frame counter
    // 312 cycles are 39 turns of the low three bits, so the low bits never need a reset and the upper six are
    // clocked once a turn. The counter waits only at cycle 256, whose low bits are 0, so waiting needs to stop
    // bit 0 alone.
    assign cycle = {count_high, count_low};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) count_low <= RESULT[2:0];
        else          count_low <= {count_low[2:1] + count_low[0], count_low[0] ^ !waiting};

    assign count_open = &count_low;

    sg13g2_lgcp_1 count_gate (.CLK(clk), .GATE(count_open), .GCLK(count_clk));

    always_ff @(posedge count_clk or negedge reset_n)
        if (!reset_n)                           count_high <= RESULT[8:3];
        else if (count_high == LAST_CYCLE[8:3]) count_high <= '0;
        else                                    count_high <= count_high + 1'b1;

    // overhead gate
    // overhead is decoded in the cycle before, so that no decode of the count lies between it and the gate.
    // Cycle 256 also stands for SAMPLE_ON - 2. The flag resets high, which keeps the gate open for the reset
    // synchroniser while reset_n is low.
    function automatic logic overhead_next(input logic [8:0] count);
        case (count)
            SYNC_FIRST - 2, LAST_COUNT - 1, LAST_COUNT, RESULT, SAMPLE_OFF - 2, RAMP_START - 1:
                     return 1'b1;
            default: return 1'b0;
        endcase
    endfunction

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) overhead <= 1'b1;
        else          overhead <= overhead_next(cycle);

    sg13g2_lgcp_1 overhead_gate (.CLK(clk), .GATE(overhead), .GCLK(overhead_clk));

    // reset release
    always_ff @(posedge overhead_clk or negedge rst_n)
        if (!rst_n) {reset_n, reset_meta_n} <= 2'b00;
        else        {reset_n, reset_meta_n} <= {reset_meta_n, 1'b1};

    // overhead events
    // overhead_clk runs only at the end of cycles 249, 255, 256, 257, 299 and 307, and on every cycle while the
    // counter waits at 256. On each of its edges the flags load the event that its next edge will end. Each is
    // decoded from only the count bits that tell these six cycles apart, and its comment names the cycle it
    // recognises.
    always_ff @(posedge overhead_clk or negedge reset_n)
        if (!reset_n) begin
            {at_sync_first, at_last_count, at_sample_on, at_sample_off, at_ramp_start} <= '0;
            at_result <= 1'b1;
        end else begin
            at_last_count <= cycle[3] && !cycle[1];                  // 249
            at_result     <= (cycle[7] && cycle[1]) || waiting;      // 255, or 256 while waiting
            at_sample_on  <= !cycle[0] && !waiting;                  // 256
            at_sample_off <= cycle[0] && !cycle[5];                  // 257
            at_ramp_start <= cycle[5] && !cycle[4];                  // 299
            at_sync_first <= cycle[4] && !cycle[7];                  // 307
        end

    assign leaving = at_result && !waiting;

    function automatic logic [2:0] selection(input logic [1:0] code);
        case (code)
            2'b01:   return 3'b010;
            2'b10:   return 3'b100;
            default: return 3'b001;
        endcase
    endfunction

    // test and enable synchroniser, analog switch controls and result
    // Both synchroniser stages load every cycle while the counter waits, so that a rising en is seen without
    // cycle 250. waiting is the second stage for en.
    always_ff @(posedge overhead_clk or negedge reset_n)
        if (!reset_n) begin
            en_first                  <= 1'b0;
            waiting                   <= 1'b1;
            {test_first, test_second} <= 4'b0000;
            samp     <= 1'b0;
            ramp_rst <= 1'b1;
            sel      <= 3'b001;
            dout     <= '0;
            over     <= 1'b0;
            valid    <= 1'b0;
        end else begin
            if (at_sync_first || waiting) begin
                en_first   <= en;
                test_first <= test;
            end
            waiting <= (at_last_count || waiting) && !en_first;
            if (at_last_count || waiting)
                test_second <= test_first;

            if (at_sample_on)       samp <= 1'b1;
            else if (at_sample_off) samp <= 1'b0;

            if (at_last_count)      ramp_rst <= 1'b1;
            else if (at_ramp_start) ramp_rst <= 1'b0;

            if (at_last_count)      sel <= selection(test_first);
            else if (leaving)       sel <= selection(test_second);

            valid <= at_last_count;
            if (at_last_count) begin
                dout <= captured ? code : 8'd255;
                over <= !(captured || found);
            end
        end

    // comparator synchroniser and capture
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {cmp_second, cmp_first} <= 2'b00;
        else          {cmp_second, cmp_first} <= {cmp_first, cmp};

    assign found        = !cycle[8] && cmp_second && !captured;
    assign capture_open = found || (overhead && at_ramp_start);

    sg13g2_lgcp_1 capture_gate (.CLK(clk), .GATE(capture_open), .GCLK(capture_clk));

    // The gate also opens at cycle 307 to clear captured, and code then loads a count that is never read.
    always_ff @(posedge capture_clk or negedge reset_n)
        if (!reset_n) begin
            captured <= 1'b0;
            code     <= '0;
        end else begin
            captured <= found;
            code     <= cycle[7:0];
        end

endmodule
