// Model bench: the three test codes through the controller, and code histograms with the delay swept over a clock.
`timescale 1ps/1ps

module model_tb;

    localparam real LSB = 0.300 / 203;
    localparam int PHASES = 16;
    localparam int HITS_PER_LSB = 128;
    localparam real SWEEP_FROM = 0.09;
    localparam real SWEEP_TO = 0.41;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic [1:0] test = 2'b00;
    real vin = 0.15, vzs = 0.1, vfs = 0.4;
    logic [7:0] dout;
    logic valid, over;

    coda_ramp_model adc (.*);

    always #1000 clk = ~clk;

    real inputs [3] = '{0.15, 0.25, 0.35};
    real steps [4] = '{-0.555e-3, -0.185e-3, 0.185e-3, 0.555e-3};

    task automatic next_result(output logic [7:0] code, output logic is_over);
        @(posedge valid);
        @(negedge clk);
        code = dout;
        is_over = over;
    endtask

    // test codes through the controller
    // As on transistors, the input steps at cycle 150 of a frame and the first result after power-up is
    // discarded.
    task automatic convert_inputs();
        logic [7:0] code;
        logic is_over;
        rst_n = 1'b1;
        en = 1'b1;
        next_result(code, is_over);
        foreach (inputs[k]) begin
            vin = inputs[k];
            next_result(code, is_over);
            $display("code %.3f %0d %0d", inputs[k], code, is_over);
        end
    endtask

    function automatic int code_of(input real source);
        logic [8:0] result;
        result = adc.expected_result(adc.held_from(source));
        return result[7:0];
    endfunction

    // histograms and test counts at each phase
    task automatic sweep_phases();
        int hits [256];
        int points;
        string line;
        points = int'((SWEEP_TO - SWEEP_FROM) / LSB * HITS_PER_LSB);
        for (int phase = 0; phase < PHASES; phase++) begin
            adc.phase_ns = 2.0 * phase / PHASES;
            foreach (hits[c]) hits[c] = 0;
            for (int k = 0; k <= points; k++)
                hits[code_of(SWEEP_FROM + k * (SWEEP_TO - SWEEP_FROM) / points)]++;
            line = $sformatf("histogram %0d %.9f %.9f %0d", phase, SWEEP_FROM, SWEEP_TO, points);
            foreach (hits[c]) line = {line, $sformatf(" %0d", hits[c])};
            $display("%s", line);

            line = $sformatf("tests %0d", phase);
            foreach (steps[s]) line = {line, $sformatf(" %0d", code_of(0.1 + steps[s]))};
            foreach (steps[s]) line = {line, $sformatf(" %0d", code_of(0.4 + steps[s]))};
            foreach (inputs[k]) line = {line, $sformatf(" %0d", code_of(inputs[k]))};
            $display("%s", line);
        end
        adc.phase_ns = 0.0;
    endtask

    initial begin
        repeat (5) @(posedge clk);
        if ($test$plusargs("histogram")) sweep_phases();
        else convert_inputs();
        $finish(0);
    end

    initial begin
        #20us;
        $display("model_tb did not finish");
        $finish(1);
    end

endmodule
