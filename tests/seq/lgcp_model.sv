// Latch clock gate sg13g2_lgcp_1

`timescale 1ns/1ps

module lgcp_model (
    input  logic clk,
    input  logic gate,
    output logic gclk
);

    logic enable;

    // Pass GATE while the clock is low
    always_latch
        if (!clk)
            enable <= gate;

    assign gclk = clk & enable;

endmodule
