// Cobtrel wake-up sequencer

`timescale 1ns/1ps

module xo_seq (
    input  logic       clk,
    input  logic       en,
    input  logic       en_delayed,
    input  logic       bias_ok,
    input  logic       amp_ok,
    input  logic       amp_reg,
    input  logic [1:0] settle,
    output logic       aac_rst,
    output logic       clk_en,
    output logic       ready,
    output logic       analog_hold
);

    // Settle counts for SETTLE = 3, 2, 1, 0, 16 bits each
    // After a release at 16 cycles the clock takes up to 139 cycles to come
    // within 100 ppm of its settled frequency, while the amplitude loop and
    // the XIN bias settle. The product codes wait 1024 cycles or more, and
    // 16 cycles is a test setting.
    localparam bit [63:0] SETTLE_CYCLES = {16'd4096, 16'd2048, 16'd1024, 16'd16};

    // Size the counter for the longest count
    function automatic int count_width();
        int longest = 1;
        for (int code = 0; code < 4; code++)
            if (SETTLE_CYCLES[16*code +: 16] > longest)
                longest = SETTLE_CYCLES[16*code +: 16];
        return $clog2(longest);
    endfunction

    localparam int COUNT_WIDTH = count_width();

    typedef enum bit [1:0] {
        START    = 2'd0,
        REGULATE = 2'd1,
        COUNT    = 2'd2,
        RUN      = 2'd3
    } state_t;

    bit       clk_in;
    bit       en_in;
    bit       en_delayed_in;
    bit       bias_ok_in;
    bit       amp_ok_in;
    bit       amp_reg_in;
    bit [1:0] settle_in;
    bit       reset_request_n;
    bit [1:0] reset_sync;
    bit       rst_n;
    bit [1:0] en_sync;
    bit       en_s;
    bit [1:0] amp_ok_sync;
    bit [1:0] amp_reg_sync;
    bit       amp_ok_s;
    bit       amp_reg_s;
    bit       amp_steady;
    state_t   state;
    state_t   state_next;
    bit [COUNT_WIDTH-1:0] count;
    bit [COUNT_WIDTH-1:0] count_next;
    bit [COUNT_WIDTH-1:0] count_last;
    bit       aac_release;
    bit       run;
    bit       run_held;
    bit       hold;
    bit       stopped;

    // Read the inputs as 2-state signals
    // In co-simulation the analog bridges report their undefined band as x,
    // and a 4-state clock would give two rising edges (0 to x, x to 1) for
    // every real one. Every flop is 2-state too and resets to zero, so the
    // start at time 0 is the reset state whatever order the simulator runs
    // its time-0 events in, as the level-sensitive clear gives in silicon.
    assign clk_in        = clk;
    assign en_in         = en;
    assign en_delayed_in = en_delayed;
    assign bias_ok_in    = bias_ok;
    assign amp_ok_in     = amp_ok;
    assign amp_reg_in    = amp_reg;
    assign settle_in     = settle;

    // Hold the analog on after EN falls until the clock gate has closed
    // The top level ORs hold with EN into the analog enable. EN falling
    // first drops clk_en on a rising edge, the clock gate takes it in the
    // low phase that follows, and hold falls one edge later, with clk_raw
    // high and CLK_OUT already gated off. Should clk_raw stop while the
    // clock is released, en_delayed (EN through an RC in the top level)
    // ends the hold, so EN still powers the analog down.
    assign hold = (run | run_held) & en_delayed_in;

    // Stop done, with clk_en low for a whole cycle
    assign stopped = state == RUN && !run;

    // Reset while the analog is off or the bias has not started
    assign reset_request_n = bias_ok_in & (en_in | hold);

    // Release the reset on a clock edge
    // A stop ends in reset too, on the edge that ends the hold, so that a
    // clock stopped by a short EN pulse starts again only through START and
    // a whole settle count, as after a power-down.
    always_ff @(posedge clk_in or negedge reset_request_n) begin
        if (!reset_request_n)
            reset_sync <= 2'b00;
        else if (stopped)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_n = reset_sync[1];

    // Synchronise the amplitude flags
    always_ff @(posedge clk_in or negedge rst_n) begin
        if (!rst_n) begin
            amp_ok_sync  <= 2'b00;
            amp_reg_sync <= 2'b00;
        end else begin
            amp_ok_sync  <= {amp_ok_sync[0], amp_ok_in};
            amp_reg_sync <= {amp_reg_sync[0], amp_reg_in};
        end
    end

    // Synchronise EN, which stops the clock while the analog is held on
    always_ff @(posedge clk_in or negedge rst_n) begin
        if (!rst_n)
            en_sync <= 2'b00;
        else
            en_sync <= {en_sync[0], en_in};
    end

    assign en_s = en_sync[1];

    assign amp_ok_s   = amp_ok_sync[1];
    assign amp_reg_s  = amp_reg_sync[1];
    assign amp_steady = amp_ok_s & amp_reg_s;

    // Decode the settle count
    // The count runs from 0 to count_last, one step a cycle, so RUN follows
    // exactly SETTLE_CYCLES cycles after the state enters COUNT.
    assign count_last = COUNT_WIDTH'(SETTLE_CYCLES[16*settle_in +: 16] - 16'd1);

    // Choose the next state
    always_comb begin
        state_next = state;
        count_next = '0;
        case (state)
            START:
                if (amp_ok_s)
                    state_next = REGULATE;
            REGULATE:
                if (amp_steady)
                    state_next = COUNT;
            COUNT:
                if (!amp_steady)
                    state_next = REGULATE;
                else if (count == count_last)
                    state_next = RUN;
                else
                    count_next = count + 1'b1;
            RUN:
                if (stopped)
                    state_next = START;
        endcase
    end

    // Register the state and the outputs
    always_ff @(posedge clk_in or negedge rst_n) begin
        if (!rst_n) begin
            state       <= START;
            count       <= '0;
            aac_release <= 1'b0;
            run         <= 1'b0;
            run_held    <= 1'b0;
        end else begin
            state       <= state_next;
            count       <= count_next;
            aac_release <= state_next != START;
            run         <= state_next == RUN && en_s;
            run_held    <= run;
        end
    end

    // Drive the outputs
    // aac_rst is held low while disabled, when the loop is off anyway. The
    // co-simulation reports an output only when it changes, so one that sat
    // high from time 0 would never reach the analog side.
    assign aac_rst = reset_request_n & ~aac_release;
    assign clk_en      = run;
    assign ready       = run;
    assign analog_hold = hold;

endmodule
