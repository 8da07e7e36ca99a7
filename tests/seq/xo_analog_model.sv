// Cobtrel analog side for the sequencer testbench

`timescale 1ns/1ps

// The envelope grows far faster than the crystal's (tens of microseconds) to
// keep the run short, since the logic sees only the edges of the flags.
module xo_analog_model #(
    parameter real HALF_PERIOD  = 20.0,    // ns, 25 MHz crystal
    parameter real CLOCK_PHASE  = 3.7,     // ns
    parameter real STEP         = 10.0,    // ns
    parameter real SET_VPP      = 0.70,
    parameter real NOISE_VPP    = 1.0e-4,
    parameter real CLOCK_VPP    = 0.05,
    parameter real TAU_GROW     = 2000.0,  // ns
    parameter real TAU_RING     = 318.0e3, // ns, 2Q/omega for Q = 25,000
    parameter real BIAS_DELAY   = 1000.0,  // ns
    parameter real REF_SETTLE   = 500.0,   // ns
    parameter real REG_DELAY    = 200.0,   // ns
    parameter real BUFFER_DELAY = 1.0      // ns
) (
    input  logic en,
    input  logic supply_up,
    input  logic aac_rst,
    input  logic bias_fault,
    input  logic disturb,
    input  logic stall,
    output logic clk_raw,
    output logic bias_ok,
    output logic amp_ok,
    output logic amp_reg
);

    real  amplitude = NOISE_VPP;
    real  powered_for = 0.0;
    real  regulated_for = 0.0;
    logic phase = 1'b0;
    logic clock_on = 1'b0;
    logic bias_on = 1'b0;
    logic flags_on = 1'b0;
    logic ramp_noise = 1'b0;
    logic disturb_seen = 1'b0;

    // Put the crystal at rest between cases
    task automatic rest();
        amplitude = NOISE_VPP;
    endtask

    // Run the crystal, or hold clk_raw at its level while the bench stalls it
    // Its edges sit CLOCK_PHASE off the model's step grid, so that no flag
    // changes in the same time step as a clock edge.
    initial begin
        #(CLOCK_PHASE);
        forever begin
            if (!stall)
                phase = ~phase;
            #(HALF_PERIOD);
        end
    end

    // Step the envelope, the bias and the flags
    always #(STEP) begin
        if (en && supply_up)
            powered_for = powered_for + STEP;
        else
            powered_for = 0.0;
        bias_on  = powered_for >= BIAS_DELAY;
        flags_on = powered_for >= REF_SETTLE;

        // Grow up to the set amplitude while biased, ring down when off
        // The loop steers nothing below its set point, so the growth does
        // not depend on aac_rst.
        if (bias_on)
            amplitude = amplitude * $exp(STEP / TAU_GROW);
        else
            amplitude = amplitude * $exp(-STEP / TAU_RING);
        if (amplitude > SET_VPP)
            amplitude = SET_VPP;

        // Knock the amplitude down once for each disturbance
        if (disturb && !disturb_seen)
            amplitude = 0.9 * amplitude;
        disturb_seen = disturb;

        // Regulating once the loop is free and the amplitude is at its set point
        if (flags_on && !aac_rst && !disturb && amplitude >= 0.98 * SET_VPP)
            regulated_for = regulated_for + STEP;
        else
            regulated_for = 0.0;

        clock_on = en && supply_up && amplitude > CLOCK_VPP;
    end

    // Drop BIAS_OK with the bias, or while the bench forces a fault
    assign bias_ok = bias_on && !bias_fault;

    // Undefined flags and clock below the supply's range
    // The bench toggles them while the supply ramps, to show that BIAS_OK
    // alone holds the sequencer in reset.
    initial begin
        forever begin
            #(73.0);
            ramp_noise = ~ramp_noise;
        end
    end

    // Drive the flags and the clock
    assign amp_ok  = supply_up ? flags_on && amplitude >= 0.75 * SET_VPP : ramp_noise;
    assign amp_reg = supply_up ? regulated_for >= REG_DELAY : ~ramp_noise;
    assign #(BUFFER_DELAY) clk_raw = supply_up ? phase && clock_on && en : ramp_noise && phase;

endmodule
