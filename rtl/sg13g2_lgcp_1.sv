// Behavioural model of the kit's latch clock gate, for simulation only; synthesis and the flow take the kit cell.
`timescale 1ps/1ps

module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic CLK,
    input  logic GATE
);

    logic enable;

    always_latch
        if (!CLK) enable <= GATE;

    assign GCLK = CLK && enable;

endmodule
