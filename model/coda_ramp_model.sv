// Real-number model of Coda-Ramp: the controller RTL itself, with the analog blocks as equations.
// The ramp is a current source with an output resistance charging the ramp capacitance, the sample-and-hold
// adds its pedestal and drift to the selected pin, and the comparator decides on every rising clock edge
// whether the ramp one delay earlier stood above the held level plus the latch offset. The parameters are
// plusargs, which the model bench takes from the block benches at the same corner. The defaults are those
// that the model bench read at tt with the extracted ramp core.

`timescale 1ps/1ps

module coda_ramp_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] test,
    input  real        vin,
    input  real        vzs,
    input  real        vfs,
    output logic [7:0] dout,
    output logic       valid,
    output logic       over
);

    localparam real CLOCK = 2e-9;
    localparam int LEAD = 4;                 // ramp released four cycles before cycle 0
    localparam int SYNC_LATENCY = 2;
    localparam int LAST_COUNT = 255;
    localparam int LEVELS = 7;               // sample-and-hold figures at 0.10 to 0.40 V

    // ramp source
    real ramp_current_ua = 2.5398;           // mean over 0.08 to 0.42 V
    real ramp_resistance_gohm = 0.3555;
    real ramp_slope_mv = 1.4428;             // mean step a cycle, cycles 10 to 250
    real ramp_start_mv = 87.17;              // level at cycle 0

    // comparator, delay at held levels of 0.1, 0.2, 0.3 and 0.4 V
    real delay_ns [4] = '{1.2134, 1.0967, 1.0016, 0.9335};
    real latch_offset_mv = -0.069;
    real latch_delay_ns = 0.611;

    // sample-and-hold, hold step at opening and drift up to the crossing
    real pedestal_mv [LEVELS] = '{-0.665, -0.581, -0.500, -0.423, -0.349, -0.278, -0.211};
    real drift_mv [LEVELS] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};

    // switch drivers and bench
    // The controller's registered edges reach the switches through a driver, about 0.2 ns in the benches
    // (the co-simulation delay, its bridge and a kit buffer). phase_ns adds to the comparator delay, so a
    // sweep over one clock moves every crossing through all its phases.
    real driver_delay_ns = 0.2;
    real phase_ns = 0.0;

    function automatic real argument(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) return value;
        return fallback;
    endfunction

    initial begin
        ramp_current_ua = argument("ramp_current_ua", ramp_current_ua);
        ramp_resistance_gohm = argument("ramp_resistance_gohm", ramp_resistance_gohm);
        ramp_slope_mv = argument("ramp_slope_mv", ramp_slope_mv);
        ramp_start_mv = argument("ramp_start_mv", ramp_start_mv);
        foreach (delay_ns[index])
            delay_ns[index] = argument($sformatf("delay_0p%0d_ns", index + 1), delay_ns[index]);
        latch_offset_mv = argument("latch_offset_mv", latch_offset_mv);
        latch_delay_ns = argument("latch_delay_ns", latch_delay_ns);
        foreach (pedestal_mv[index]) begin
            pedestal_mv[index] = argument($sformatf("pedestal_%0dmv_mv", 100 + 50 * index), pedestal_mv[index]);
            drift_mv[index] = argument($sformatf("hold_drift_%0dmv_mv", 100 + 50 * index), drift_mv[index]);
        end
        driver_delay_ns = argument("driver_delay_ns", driver_delay_ns);
        phase_ns = argument("phase_ns", phase_ns);
    end

    // ramp against time from cycle 0 of the count
    // dv/dt = (I0 - (v - 0.25 V) / R) / C, so v approaches I0 R + 0.25 V with the time constant R C. C follows
    // from the mean step at the middle of the count, where the current is that at the mean step's level.
    function automatic real ramp_at(input real since_count_start);
        real resistance, current, middle, capacitance, final_level, time_constant, t;
        resistance = ramp_resistance_gohm * 1e9;
        middle = ramp_start_mv * 1e-3 + 130.0 * ramp_slope_mv * 1e-3;
        current = ramp_current_ua * 1e-6 - (middle - 0.25) / resistance;
        capacitance = current * CLOCK / (ramp_slope_mv * 1e-3);
        final_level = ramp_current_ua * 1e-6 * resistance + 0.25;
        time_constant = resistance * capacitance;
        t = since_count_start < -LEAD * CLOCK ? -LEAD * CLOCK : since_count_start;
        return final_level - (final_level - ramp_start_mv * 1e-3) * $exp(-t / time_constant);
    endfunction

    // straight-line interpolation between the bench levels, flat beyond the ends
    function automatic real delay_at(input real held_level);
        real position;
        int index;
        position = (held_level - 0.1) / 0.1;
        if (position <= 0.0) return delay_ns[0];
        if (position >= 3.0) return delay_ns[3];
        index = int'($floor(position));
        return delay_ns[index] + (position - index) * (delay_ns[index + 1] - delay_ns[index]);
    endfunction

    function automatic real hold_shift_at(input real source);
        real position;
        int index;
        position = (source - 0.1) / 0.05;
        if (position <= 0.0) return pedestal_mv[0] + drift_mv[0];
        if (position >= LEVELS - 1) return pedestal_mv[LEVELS - 1] + drift_mv[LEVELS - 1];
        index = int'($floor(position));
        return pedestal_mv[index] + drift_mv[index]
               + (position - index) * (pedestal_mv[index + 1] + drift_mv[index + 1] - pedestal_mv[index] - drift_mv[index]);
    endfunction

    function automatic real comparator_delay(input real held_level);
        return 1e-9 * (delay_at(held_level) + phase_ns);
    endfunction

    function automatic real held_from(input real source);
        return source + 1e-3 * hold_shift_at(source);
    endfunction

    // Decision of the latch at the edge that starts count cycle n: the ramp one comparator delay earlier
    // against the held level plus the latch offset. Cycle 0 starts a driver delay before the ramp stands at
    // its cycle-0 level, because the release reaches the switch that much after its edge.
    function automatic logic decides_high(input real held_level, input int cycle);
        real since;
        since = cycle * CLOCK - 1e-9 * driver_delay_ns - comparator_delay(held_level);
        return ramp_at(since) > held_level + 1e-3 * latch_offset_mv;
    endfunction

    // The result that the controller must report for a held level, as {over, dout}: two synchroniser cycles
    // after the first high decision, 0 when the latch is already high as the count starts, 255 with over
    // when no decision is high in time, and 255 without over when the capture falls on the last count cycle.
    // The decisions rise once and stay high along a count, so the first high one is found by halving.
    function automatic logic [8:0] expected_result(input real held_level);
        int low, high, middle;
        low = -LEAD;
        high = LAST_COUNT - SYNC_LATENCY + 1;
        if (!decides_high(held_level, high)) return {1'b1, 8'd255};
        while (low < high) begin
            middle = (low + high) >>> 1;
            if (decides_high(held_level, middle)) high = middle;
            else low = middle + 1;
        end
        if (low + SYNC_LATENCY > LAST_COUNT) return {1'b1, 8'd255};
        if (low + SYNC_LATENCY < 0) return 9'd0;
        return {1'b0, 8'(low + SYNC_LATENCY)};
    endfunction

    // controller
    logic cmp = 1'b0;
    logic samp, ramp_rst;
    logic [2:0] sel;

    coda_ramp_ctrl controller (
        .clk, .rst_n, .en, .test, .cmp, .samp, .ramp_rst, .sel, .dout, .valid, .over
    );

    // test multiplexer and sample-and-hold
    real selected, held = 0.0;
    logic [2:0] held_source = 3'b000;

    always @* selected = sel[2] ? vfs : sel[1] ? vzs : vin;

    always @(negedge samp) begin
        held = held_from(selected);
        held_source = sel;
    end

    // ramp release and latch
    // The ramp reset opens on the edge that starts count cycle -4, so the edges after it are numbered from
    // there. The block below reads ramp_rst before the controller's own update at the same edge.
    logic running = 1'b0;
    int edge_cycle = 0;

    always @(negedge ramp_rst) begin
        running = 1'b1;
        edge_cycle = -LEAD;
    end

    always @(posedge ramp_rst) running = 1'b0;

    always @(posedge clk) begin
        logic decision;
        if (running) begin
            edge_cycle = edge_cycle + 1;
            decision = decides_high(held, edge_cycle);
        end else begin
            decision = ramp_at(-LEAD * CLOCK) > held + 1e-3 * latch_offset_mv;
        end
        cmp <= #(latch_delay_ns * 1000.0) decision;
    end

endmodule
