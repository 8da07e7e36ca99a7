// Cobtrel sequencer testbench

`timescale 1ns/1ps

module xo_seq_tb;

    localparam real HALF_PERIOD  = 20.0;
    localparam real BUFFER_DELAY = 1.0;
    localparam real TOLERANCE    = 0.05;
    localparam real STEP         = 10.0;
    localparam real EN_TIMER     = 1100.0;
    localparam int  PHASES       = 16;
    localparam int  CASES        = 34;

    // Shortest CLK_OUT pulse or gap allowed, in percent of the period
    localparam real MIN_PULSE_PCT = 45.0;

    // Edges from EN falling to the analog enable falling, a released clock:
    // two in the EN synchroniser, one to drop clk_en, one to end the hold,
    // and one more when EN falls just before an edge
    localparam int STOP_EDGES = 5;

    // Edges from steady flags to READY: two in the synchroniser, one into the count
    localparam int FLAG_EDGES = 3;

    // Edges from the reset release to the state leaving START: two to release
    // the reset, two in the synchroniser, one into REGULATE
    localparam int RELEASE_EDGES = 5;

    logic       en = 1'b0;
    logic       supply_up = 1'b0;
    logic       bias_fault = 1'b0;
    logic       disturb = 1'b0;
    logic       stall = 1'b0;
    logic [1:0] settle = 2'd0;
    logic       clk_raw;
    logic       bias_ok;
    logic       amp_ok;
    logic       amp_reg;
    logic       aac_rst;
    logic       clk_en;
    logic       ready;
    logic       analog_hold;
    logic       clk_out;
    logic       en_delayed;
    wire        analog_en = en | analog_hold;

    // EN timer of the top level, which follows EN up at once and down
    // after EN_TIMER, and swallows short low pulses
    assign #(0, EN_TIMER) en_delayed = en;

    xo_analog_model #(.HALF_PERIOD(HALF_PERIOD), .STEP(STEP), .BUFFER_DELAY(BUFFER_DELAY)) analog (
        .en(analog_en), .supply_up(supply_up), .aac_rst(aac_rst), .bias_fault(bias_fault),
        .disturb(disturb), .stall(stall), .clk_raw(clk_raw), .bias_ok(bias_ok), .amp_ok(amp_ok),
        .amp_reg(amp_reg)
    );

    xo_seq dut (
        .clk(clk_raw), .en(en), .en_delayed(en_delayed), .bias_ok(bias_ok), .amp_ok(amp_ok),
        .amp_reg(amp_reg), .settle(settle), .aac_rst(aac_rst), .clk_en(clk_en), .ready(ready),
        .analog_hold(analog_hold)
    );

    lgcp_model gate (.clk(clk_raw), .gate(clk_en), .gclk(clk_out));

    string case_name = "start";
    int    failures = 0;
    int    cases_begun = 0;
    int    cases_ended = 0;
    bit    checking = 1'b0;
    bit    clock_checking = 1'b1;

    // Settle counts of the four codes
    function automatic int settle_cycles(input logic [1:0] code);
        case (code)
            2'd0:    return 16;
            2'd1:    return 1024;
            2'd2:    return 2048;
            default: return 4096;
        endcase
    endfunction

    // Record a failure
    task automatic fail(input string message);
        failures++;
        $display("FAIL %s at %0.1f ns: %s", case_name, $realtime, message);
    endtask

    // Count the clock's rising edges
    int  edges = 0;

    // Reset released at the ports
    wire released = analog_en && bias_ok;
    int  release_edge = 0;

    always @(posedge released)
        release_edge = edges;

    // A finished stop resets the sequencer inside while EN is high again,
    // which counts as a release at the same edge
    always @(negedge dut.rst_n)
        if (released)
            release_edge = edges;

    // Flags steady with the loop free
    wire steady = amp_ok && amp_reg && !aac_rst && released;
    int  steady_edge = 0;
    bit  steady_valid = 1'b0;

    always @(posedge steady) begin
        steady_edge  = edges;
        steady_valid = 1'b1;
    end

    always @(negedge steady)
        steady_valid = 1'b0;

    // Check the outputs for unknowns
    // Icarus gives wrong answers for $isunknown of a concatenation, so each
    // bit is compared on its own.
    function automatic bit unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    always @(aac_rst or clk_en or ready or analog_hold or clk_out)
        if (checking && (unknown(aac_rst) || unknown(clk_en) || unknown(ready) || unknown(analog_hold)
                         || unknown(clk_out)))
            fail($sformatf("unknown output %b%b%b%b%b", aac_rst, clk_en, ready, analog_hold, clk_out));

    // Check that clk_en and READY move together
    always @(clk_en or ready) begin
        #0.01;
        if (clk_en !== ready)
            fail("clk_en and READY differ");
    end

    // Check that nothing rises while in reset
    always @(posedge aac_rst)
        if (checking && !released)
            fail("aac_rst rose in reset");

    always @(posedge ready)
        if (checking && !released)
            fail("READY rose in reset");

    // Check the reset at the ports and inside
    always @(negedge released) begin
        #0.5;
        if (aac_rst !== 1'b0 || ready !== 1'b0 || clk_en !== 1'b0)
            fail("outputs not reset");
        if (analog_hold !== 1'b0)
            fail("analog hold not reset");
        if (dut.state != 0 || dut.count != 0 || dut.reset_sync != 0 || dut.amp_ok_sync != 0
            || dut.amp_reg_sync != 0 || dut.en_sync != 0 || dut.aac_release != 0 || dut.run != 0
            || dut.run_held != 0)
            fail("sequencer state not reset");
    end

    // Check aac_rst at the release
    always @(posedge released) begin
        #0.5;
        if (released && aac_rst !== 1'b1)
            fail("aac_rst not high after the reset release");
    end

    // Check when aac_rst falls
    int ok_edge = 0;

    always @(posedge amp_ok)
        ok_edge = edges;

    always @(negedge aac_rst)
        if (checking && released) begin
            int expected;
            expected = ok_edge + FLAG_EDGES > release_edge + RELEASE_EDGES
                       ? ok_edge + FLAG_EDGES : release_edge + RELEASE_EDGES;
            if (!amp_ok)
                fail("aac_rst fell with AMP_OK low");
            else if (edges != expected)
                fail($sformatf("aac_rst fell at edge %0d, expected %0d", edges, expected));
        end

    // Check when READY rises
    int  ready_edge = 0;
    real ready_time = 0.0;
    bit  first_pulse = 1'b0;

    always @(posedge ready) begin
        ready_edge  = edges;
        ready_time  = $realtime;
        first_pulse = 1'b1;
        if (!steady_valid)
            fail("READY rose without steady flags");
        else if (edges != steady_edge + settle_cycles(settle) + FLAG_EDGES)
            fail($sformatf("READY rose %0d edges after steady flags, expected %0d",
                           edges - steady_edge, settle_cycles(settle) + FLAG_EDGES));
    end


    // Count the clock's rising edges
    always @(posedge clk_raw) begin
        edges++;
        if (checking)
            fork
                check_edge(steady_valid && edges == steady_edge + settle_cycles(settle) + FLAG_EDGES,
                           ready && edges > ready_edge);
            join_none
    end

    // Check READY at the end of the count, and CLK_OUT on every edge after it
    // The conditions are taken in the same block as the count, so that no
    // other block's order at the edge can move them by one.
    task automatic check_edge(input bit ready_due, input bit clock_due);
        #0.5;
        if (ready_due && ready !== 1'b1)
            fail("READY missing after the settle count");
        if (clock_due && ready && clk_out !== 1'b1)
            fail("CLK_OUT missing a clock edge after READY");
    endtask

    // Check every CLK_OUT pulse and every gap between pulses
    // The gate passes whole clk_raw pulses, so every pulse and every gap
    // after READY lasts half a period, including the last pulse before a
    // stop. The shortest of each is kept for the EN phase cases.
    real out_rise_time = 0.0;
    real out_fall_time = 0.0;
    bit  out_fall_valid = 1'b0;
    real shortest_pulse = 0.0;
    real shortest_gap = 0.0;

    // A pulse or a gap lasts half a period, and never less than MIN_PULSE_PCT
    task automatic check_half(input real length, input string level);
        if (length > HALF_PERIOD + TOLERANCE || length < HALF_PERIOD - TOLERANCE)
            fail($sformatf("CLK_OUT %s for %0.2f ns", level, length));
        if (100.0 * length / (2.0 * HALF_PERIOD) < MIN_PULSE_PCT)
            fail($sformatf("CLK_OUT %s for %0.2f ns, under %0.0f%% of the period", level, length, MIN_PULSE_PCT));
    endtask

    always @(negedge ready)
        out_fall_valid = 1'b0;

    always @(posedge clk_out) if (checking && clock_checking) begin
        real gap;
        out_rise_time = $realtime;
        gap = $realtime - out_fall_time;
        if (!ready)
            fail("CLK_OUT pulse without READY");
        if (first_pulse) begin
            first_pulse = 1'b0;
            if (edges != ready_edge + 1)
                fail($sformatf("first CLK_OUT edge %0d edges after READY", edges - ready_edge));
        end else if (out_fall_valid) begin
            if (gap < shortest_gap)
                shortest_gap = gap;
            check_half(gap, "low");
        end
    end

    always @(negedge clk_out) if (checking && clock_checking) begin
        real width;
        width = $realtime - out_rise_time;
        out_fall_time  = $realtime;
        out_fall_valid = ready;
        if (width < shortest_pulse)
            shortest_pulse = width;
        check_half(width, "high");
    end

    // Check that the analog stays on until the clock gate has closed
    // When the analog enable falls, CLK_OUT must be low, clk_en low and the
    // gate's latch closed, so that clk_raw falling with the buffer passes
    // nothing. No CLK_OUT edge may follow until READY rises again.
    real en_fall_time = 0.0;
    real analog_off_time = 0.0;
    bit  analog_off_seen = 1'b0;
    int  en_fall_edge = 0;
    int  analog_off_edge = 0;

    always @(negedge en) begin
        en_fall_time = $realtime;
        en_fall_edge = edges;
    end

    always @(negedge analog_en) begin
        analog_off_time = $realtime;
        analog_off_edge = edges;
        analog_off_seen = 1'b1;
        if (checking && clock_checking && (clk_out !== 1'b0 || clk_en !== 1'b0 || gate.enable !== 1'b0))
            fail($sformatf("analog off with CLK_OUT %b, clk_en %b and the gate's latch %b",
                           clk_out, clk_en, gate.enable));
    end

    // Begin and end a case
    task automatic begin_case(input string name);
        case_name = name;
        cases_begun++;
        $display("case %s at %0.1f us", name, $realtime / 1000.0);
    endtask

    task automatic end_case();
        cases_ended++;
    endtask

    // Wait for READY, at most a given number of model steps
    task automatic wait_ready(input int steps, output bit seen);
        seen = 1'b0;
        for (int step = 0; step < steps && !seen; step++) begin
            #(STEP);
            seen = ready;
        end
        if (!seen)
            fail("READY never rose");
        else
            $display("  READY at %0.2f us, %0d edges after the reset release",
                     ready_time / 1000.0, ready_edge - release_edge);
    endtask

    // Steps enough for growth from noise and the longest count
    function automatic int ready_steps(input logic [1:0] code);
        return 6000 + settle_cycles(code) * 8;
    endfunction

    // Wait for a number of clock cycles
    task automatic run_cycles(input int cycles);
        #(2.0 * HALF_PERIOD * cycles);
    endtask

    // Power up from a crystal at rest
    task automatic power_up(input logic [1:0] code, output bit seen);
        settle = code;
        analog.rest();
        en = 1'b1;
        wait_ready(ready_steps(code), seen);
    endtask

    // Power down and let the logic settle
    task automatic power_down();
        en = 1'b0;
        #2000;
    endtask

    // Drop EN or BIAS_OK at an offset after a CLK_OUT rising edge
    task automatic wait_out_edge(input real offset);
        @(posedge clk_out);
        #(offset);
    endtask

    // Wait for the analog enable to fall after EN, at most a given time
    task automatic wait_analog_off(input real limit, output bit seen);
        seen = analog_off_seen;
        for (int step = 0; step < int'(limit / 0.1) && !seen; step++) begin
            #0.1;
            seen = analog_off_seen;
        end
        if (!seen)
            fail($sformatf("analog enable still high %0.1f ns after EN fell", limit));
    endtask

    // Lower EN with the clock released, and check the stop
    task automatic stop_released(output bit seen);
        int clock_edges;
        analog_off_seen = 1'b0;
        en = 1'b0;
        wait_analog_off(2.0 * HALF_PERIOD * (STOP_EDGES + 1), seen);
        if (seen) begin
            clock_edges = analog_off_edge - en_fall_edge;
            if (clock_edges > STOP_EDGES)
                fail($sformatf("analog off %0d clock edges after EN fell", clock_edges));
            $display("  analog off %0.1f ns (%0d clock edges) after EN, shortest pulse %0.2f%%, gap %0.2f%%",
                     analog_off_time - en_fall_time, clock_edges,
                     100.0 * shortest_pulse / (2.0 * HALF_PERIOD), 100.0 * shortest_gap / (2.0 * HALF_PERIOD));
        end
    endtask

    // Lower EN with no clock released, and check that the analog goes off at once
    task automatic stop_unreleased(output bit seen);
        analog_off_seen = 1'b0;
        en = 1'b0;
        #0.01;
        seen = analog_off_seen;
        if (!seen)
            fail("analog enable still high with no clock released");
    endtask

    // Start the record of the shortest pulse and gap
    task automatic clear_shortest();
        shortest_pulse = 4.0 * HALF_PERIOD;
        shortest_gap = 4.0 * HALF_PERIOD;
    endtask

    // Check that the outputs stay quiet for a while
    task automatic expect_quiet(input real duration);
        int rises = 0;
        for (int step = 0; step < int'(duration / STEP); step++) begin
            #(STEP);
            if (clk_out !== 1'b0 || ready !== 1'b0 || aac_rst !== 1'b0)
                rises++;
        end
        if (rises != 0)
            fail($sformatf("outputs active in %0d of the samples while held in reset", rises));
    endtask

    // Cases
    initial begin
        bit seen;

        // Supply ramp with EN tied high
        begin_case("supply ramp, EN high");
        en = 1'b1;
        #5;
        checking = 1'b1;
        expect_quiet(20000.0);
        supply_up = 1'b1;
        wait_ready(ready_steps(0), seen);
        if (seen) begin
            run_cycles(40);
            power_down();
            end_case();
        end

        // Normal power-up at each code
        for (int code = 0; code < 4; code++) begin
            begin_case($sformatf("power-up, SETTLE = %0d", code));
            power_up(code, seen);
            if (seen) begin
                run_cycles(40);
                power_down();
                end_case();
            end
        end

        // EN falling at every phase of the clock, and just before each edge
        for (int index = 0; index < PHASES + 2; index++) begin
            real offset;
            if (index < PHASES)
                offset = 2.0 * HALF_PERIOD * index / PHASES;
            else
                offset = (index - PHASES + 1) * HALF_PERIOD - 0.02;
            begin_case($sformatf("EN falls %0.2f ns after a CLK_OUT edge", offset));
            power_up(0, seen);
            if (seen) begin
                run_cycles(8);
                wait_out_edge(offset);
                clear_shortest();
                stop_released(seen);
                if (seen) begin
                    expect_quiet(2000.0);
                    end_case();
                end
            end
        end

        // EN falling before the release
        begin_case("EN falls during the settle count");
        settle = 2'd1;
        analog.rest();
        en = 1'b1;
        seen = 1'b0;
        for (int step = 0; step < ready_steps(1) && !seen; step++) begin
            #(STEP);
            seen = dut.state == 2;
        end
        if (!seen)
            fail("the count never began");
        else begin
            run_cycles(100);
            stop_unreleased(seen);
            if (seen) begin
                expect_quiet(2000.0);
                end_case();
            end
        end

        // EN low for one clock cycle, which stops the clock with the analog
        // kept on and starts it again through a whole settle count
        for (int index = 0; index < 2; index++) begin
            real offset;
            offset = index == 0 ? 5.0 : 25.0;
            begin_case($sformatf("EN low for one cycle, %0.0f ns after a CLK_OUT edge", offset));
            power_up(0, seen);
            if (seen) begin
                run_cycles(8);
                wait_out_edge(offset);
                clear_shortest();
                analog_off_seen = 1'b0;
                en = 1'b0;
                #(2.0 * HALF_PERIOD);
                en = 1'b1;
                run_cycles(STOP_EDGES + 1);
                if (ready)
                    fail("READY high without a settle count after a short EN pulse");
                wait_ready(ready_steps(0), seen);
                if (analog_off_seen)
                    fail("analog enable fell for a short EN pulse");
                if (seen) begin
                    run_cycles(20);
                    $display("  shortest pulse %0.2f%%, gap %0.2f%%", 100.0 * shortest_pulse / (2.0 * HALF_PERIOD),
                             100.0 * shortest_gap / (2.0 * HALF_PERIOD));
                    power_down();
                    end_case();
                end
            end
        end

        // clk_raw stopped while released, low and high, then EN falls
        // Only the EN timer can end the hold, and the analog enable then
        // forces clk_raw low, so a stalled high level ends as one long pulse.
        for (int level = 0; level < 2; level++) begin
            if (level)
                begin_case("clk_raw stalls high while released");
            else
                begin_case("clk_raw stalls low while released");
            power_up(0, seen);
            if (seen) begin
                run_cycles(8);
                if (level)
                    @(posedge clk_raw);
                else
                    @(negedge clk_raw);
                #(HALF_PERIOD / 2.0);
                clock_checking = 1'b0;
                stall = 1'b1;
                run_cycles(10);
                analog_off_seen = 1'b0;
                en = 1'b0;
                wait_analog_off(EN_TIMER + 2.0 * HALF_PERIOD, seen);
                if (seen) begin
                    if (analog_off_time - en_fall_time < EN_TIMER - TOLERANCE)
                        fail($sformatf("analog off %0.1f ns after EN with the clock stalled",
                                       analog_off_time - en_fall_time));
                    $display("  analog off %0.1f ns after EN", analog_off_time - en_fall_time);
                    #(BUFFER_DELAY + 0.5);
                    if (clk_out !== 1'b0)
                        fail("CLK_OUT high after the analog went off");
                    stall = 1'b0;
                    expect_quiet(2000.0);
                    clock_checking = 1'b1;
                    end_case();
                end
            end
            stall = 1'b0;
            clock_checking = 1'b1;
        end

        // EN raised again while the crystal rings
        for (int code = 0; code < 2; code++) begin
            begin_case($sformatf("EN raised again while ringing, SETTLE = %0d", code));
            power_up(code, seen);
            if (seen) begin
                run_cycles(10);
                stop_released(seen);
                expect_quiet(3000.0);
                en = 1'b1;
                @(posedge released);
                if (!(amp_ok && amp_reg))
                    fail("flags not both high at the reset release");
                wait_ready(ready_steps(code), seen);
                if (seen) begin
                    run_cycles(40);
                    power_down();
                    end_case();
                end
            end
        end

        // BIAS_OK dropping while running, in each half of the clock
        for (int index = 0; index < 2; index++) begin
            real offset;
            offset = index == 0 ? 10.0 : 30.0;
            begin_case($sformatf("BIAS_OK drops %0.0f ns after a CLK_OUT edge", offset));
            power_up(0, seen);
            if (seen) begin
                run_cycles(10);
                wait_out_edge(offset);
                bias_fault = 1'b1;
                #(HALF_PERIOD + 1.0);
                if (clk_out !== 1'b0)
                    fail("CLK_OUT high half a period after BIAS_OK fell");
                expect_quiet(2000.0);
                bias_fault = 1'b0;
                wait_ready(ready_steps(0), seen);
                if (seen) begin
                    run_cycles(40);
                    power_down();
                    end_case();
                end
            end
        end

        // AMP_REG dropping during the count
        for (int code = 0; code < 4; code += 3) begin
            begin_case($sformatf("AMP_REG drops during the count, SETTLE = %0d", code));
            settle = code;
            analog.rest();
            en = 1'b1;
            seen = 1'b0;
            for (int step = 0; step < ready_steps(code) && !seen; step++) begin
                #(STEP);
                seen = steady;
            end
            if (!seen)
                fail("flags never steady");
            else begin
                run_cycles(settle_cycles(code) / 2);
                if (ready)
                    fail("READY before the disturbance");
                disturb = 1'b1;
                #1000;
                if (amp_reg)
                    fail("AMP_REG did not drop");
                disturb = 1'b0;
                wait_ready(ready_steps(code), seen);
                if (seen) begin
                    run_cycles(40);
                    power_down();
                    end_case();
                end
            end
        end

        finish();
    end

    // Report and stop
    task automatic finish();
        if (cases_ended != CASES) begin
            failures += CASES - cases_ended;
            $display("FAIL %0d of %0d cases did not run to their end", CASES - cases_ended, CASES);
        end
        $display("failures = %0d", failures);
        $finish;
    endtask

    // Stop a run that hangs
    initial begin
        #5.0e6;
        $display("FAIL the run stopped at its time limit");
        failures++;
        finish();
    end

endmodule
