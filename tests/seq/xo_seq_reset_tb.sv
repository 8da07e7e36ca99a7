// Cobtrel sequencer reset test

`timescale 1ns/1ps

module xo_seq_reset_tb;

    localparam real HALF_PERIOD = 20.0;
    localparam real EN_TIMER    = 1100.0;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       en_delayed;
    logic       bias_ok = 1'b0;
    logic       amp_ok = 1'b0;
    logic       amp_reg = 1'b0;
    logic [1:0] settle = 2'd0;
    logic       aac_rst;
    logic       clk_en;
    logic       ready;
    logic       analog_hold;

    xo_seq dut (
        .clk(clk), .en(en), .en_delayed(en_delayed), .bias_ok(bias_ok), .amp_ok(amp_ok),
        .amp_reg(amp_reg), .settle(settle), .aac_rst(aac_rst), .clk_en(clk_en), .ready(ready),
        .analog_hold(analog_hold)
    );

    // EN timer of the top level, which follows EN up at once and down after
    // EN_TIMER, and reads low before EN has first been driven
    logic en_timer;

    assign #(0, EN_TIMER) en_timer = en;
    assign en_delayed = en_timer === 1'b1;

    string phase_name = "reset";
    int    unknowns = 0;
    int    samples = 0;
    int    sequences = 0;
    bit    sampling = 1'b0;

    // Tell an unknown bit
    // Icarus gives wrong answers for $isunknown of a concatenation, so each
    // bit is compared on its own.
    function automatic bit unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    // Sample the outputs, after checking that every input is driven
    task automatic sample(input string event_name);
        if (unknown(clk) || unknown(en) || unknown(en_delayed) || unknown(bias_ok) || unknown(amp_ok)
            || unknown(amp_reg) || unknown(settle[1]) || unknown(settle[0]))
            $fatal(1, "input unknown at %0.1f ns, %s", $realtime, phase_name);
        samples++;
        if (unknown(aac_rst)) report_unknown("aac_rst", aac_rst, event_name);
        if (unknown(clk_en))  report_unknown("clk_en", clk_en, event_name);
        if (unknown(ready))   report_unknown("ready", ready, event_name);
        if (unknown(analog_hold)) report_unknown("analog_hold", analog_hold, event_name);
    endtask

    task automatic report_unknown(input string port, input logic value, input string event_name);
        unknowns++;
        $display("FAIL %s = %b at %0.1f ns, %s, %s", port, value, $realtime, event_name, phase_name);
    endtask

    // Run the clock at 25 MHz
    always #(HALF_PERIOD) clk = ~clk;

    // Sample shortly after every clock edge
    always @(clk)
        if (sampling) begin
            #1;
            sample(clk ? "rising edge" : "falling edge");
        end

    // Release the reset in one order, run to READY, then reset again
    task automatic release_and_run(input bit en_first);
        string order;
        bit    seen = 1'b0;
        order = en_first ? "EN then BIAS_OK" : "BIAS_OK then EN";

        phase_name = {"reset, ", order};
        en = 1'b0;
        bias_ok = 1'b0;
        amp_ok = 1'b0;
        amp_reg = 1'b0;
        #0.5;
        sample("reset asserted");
        #200;

        phase_name = {"first release, ", order};
        if (en_first) en = 1'b1; else bias_ok = 1'b1;
        #0.5;
        sample("first release");
        #200;

        phase_name = {"second release, ", order};
        if (en_first) bias_ok = 1'b1; else en = 1'b1;
        #0.5;
        sample("second release");
        #300;

        phase_name = {"flags, ", order};
        amp_ok = 1'b1;
        #300;
        amp_reg = 1'b1;
        for (int cycle = 0; cycle < 100 && !seen; cycle++) begin
            @(posedge clk);
            #2;
            seen = ready === 1'b1;
        end
        if (!seen)
            $display("note: READY did not rise within 100 cycles, %s", order);
        #400;
        sequences++;
    endtask

    initial begin
        $display("reset test: outputs sampled at reset and after every clock edge");
        #0.5;
        sample("time 0");
        sampling = 1'b1;
        release_and_run(1'b1);
        release_and_run(1'b0);
        en = 1'b0;
        #0.5;
        sample("reset asserted again");
        sampling = 1'b0;
        if (sequences != 2)
            $fatal(1, "only %0d of 2 sequences ran", sequences);
        $display("reset samples: %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #100000;
        $fatal(1, "reset test stopped at its time limit");
    end

endmodule
