`timescale 1ns / 1ps

module lofilter_ctrl #(
    parameter int START_CYCLES = 64,
    parameter int CHANGE_CYCLES = 16,
    parameter int PERSIST_CYCLES = 4,
    parameter int RANGE_HOLD_CYCLES = 4,
    parameter int STALL_CYCLES = 48,
    parameter int PRESET_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] fc_sel,
    input  logic       ceiling,
    input  logic       floor,
    input  logic       loop_settled,
    input  logic       bias_good,
    output logic       ready,
    output logic       analog_en,
    output logic [3:1] unit_en,
    output logic       narrow,
    output logic       narrowest
);

    localparam int COUNT_BITS = $clog2(START_CYCLES + 1);
    localparam int PERSIST_BITS = $clog2(PERSIST_CYCLES + 1);
    localparam int HOLD_BITS = $clog2(RANGE_HOLD_CYCLES + 1);
    localparam int STALL_BITS = $clog2(STALL_CYCLES + PRESET_CYCLES + 1);

    logic [1:0] en_sync;
    logic [1:0] sel_meta;
    logic [1:0] sel_sync;
    logic [1:0] sel_last;
    logic [1:0] code;
    logic [1:0] ceiling_sync;
    logic [1:0] floor_sync;
    logic [1:0] settled_sync;
    logic [1:0] bias_sync;
    logic [COUNT_BITS-1:0] wait_count;
    logic       done;

    // synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync      <= '0;
            sel_meta     <= '0;
            sel_sync     <= '0;
            ceiling_sync <= '0;
            floor_sync   <= '0;
            settled_sync <= '0;
            bias_sync    <= '0;
        end else begin
            en_sync      <= {en_sync[0], en};
            sel_meta     <= fc_sel;
            sel_sync     <= sel_meta;
            ceiling_sync <= {ceiling_sync[0], ceiling};
            floor_sync   <= {floor_sync[0], floor};
            settled_sync <= {settled_sync[0], loop_settled};
            bias_sync    <= {bias_sync[0], bias_good};
        end
    end

    // the bias-good flag needs the enabled bias, so it gates the count, the range and ready but not
    // the analog enable; until it is set, no flag or count means anything
    logic [STALL_BITS-1:0] stall;
    logic                  restarting;
    logic                  active;

    assign restarting = stall >= STALL_BITS'(STALL_CYCLES);
    assign active = en_sync[1] && bias_sync[1] && !restarting;

    // code taken after two equal samples, so that bits skewed across the synchroniser never pass a wrong value
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel_last <= '0;
            code     <= '0;
        end else begin
            sel_last <= sel_sync;
            if (sel_sync == sel_last) code <= sel_sync;
        end
    end

    logic change;
    assign change = (sel_sync == sel_last) && (sel_sync != code);

    // range
    // every enable starts in the narrowest range, for the most overdrive, and steps wider while the
    // ceiling flag holds; the analog masks that flag while vcn slews down from its preset, so it
    // counts unsettled too, because a range that is too narrow never settles. the floor flag counts
    // only once the loop has settled, and both flags together hold the range
    localparam logic [1:0] WIDE = 2'd0, NARROW = 2'd1, NARROWEST = 2'd2;

    logic [1:0]              range_q;
    logic [PERSIST_BITS-1:0] persist;
    logic [HOLD_BITS-1:0]    hold;
    logic                    want_wider;
    logic                    want_narrower;
    logic                    wanted_wider;

    assign want_wider    = active && hold == '0 && ceiling_sync[1] && !floor_sync[1] && range_q != WIDE;
    // a range that has shown the ceiling is not entered again until the next enable, so that a
    // ceiling trip in one range and a floor trip in the next cannot toggle between them
    logic [2:0] ceiling_seen;

    assign want_narrower = active && hold == '0 && floor_sync[1] && !ceiling_sync[1] && settled_sync[1]
                           && range_q != NARROWEST && !ceiling_seen[range_q + 1'b1];

    logic range_step;
    assign range_step = (want_wider || want_narrower) && wanted_wider == want_wider
                        && persist == PERSIST_BITS'(PERSIST_CYCLES - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            persist      <= '0;
            wanted_wider <= 1'b0;
            range_q      <= NARROWEST;
        end else if (!active) begin
            persist      <= '0;
            wanted_wider <= 1'b0;
            range_q      <= NARROWEST;
        end else if (!(want_wider || want_narrower)) begin
            persist <= '0;
        end else if (wanted_wider != want_wider) begin
            persist      <= PERSIST_BITS'(1);
            wanted_wider <= want_wider;
        end else if (range_step) begin
            persist <= '0;
            range_q <= want_wider ? range_q - 1'b1 : range_q + 1'b1;
        end else begin
            persist <= persist + 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                        ceiling_seen <= '0;
        else if (!active)                  ceiling_seen <= '0;
        else if (range_step && want_wider) ceiling_seen[range_q] <= 1'b1;
    end

    // after a step the old settled flag is stale until the shifters and synchroniser have passed the new range
    logic range_wait;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold       <= '0;
            range_wait <= 1'b0;
        end else if (!active) begin
            hold       <= '0;
            range_wait <= 1'b0;
        end else if (range_step) begin
            hold       <= HOLD_BITS'(RANGE_HOLD_CYCLES);
            range_wait <= 1'b1;
        end else if (hold != '0) begin
            hold <= hold - 1'b1;
        end else if (settled_sync[1]) begin
            range_wait <= 1'b0;
        end
    end

    // settling wait
    // a setting change only ever lengthens the wait, so ready needs START_CYCLES since enable and
    // CHANGE_CYCLES since the last change, whichever ends later
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wait_count <= COUNT_BITS'(START_CYCLES);
        end else if (!active) begin
            wait_count <= COUNT_BITS'(START_CYCLES);
        end else if (change && wait_count < COUNT_BITS'(CHANGE_CYCLES)) begin
            wait_count <= COUNT_BITS'(CHANGE_CYCLES);
        end else if (wait_count != '0) begin
            wait_count <= wait_count - 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) done <= 1'b0;
        else        done <= active && wait_count == '0 && !change && !range_wait && !range_step && settled_sync[1];
    end

    // outputs
    // start-up watchdog
    // with en already high while vdd ramps, the loop can start without its preset and rest with vcn
    // low; a loop that has not settled for STALL_CYCLES since its last step is disabled for
    // PRESET_CYCLES, which presets vcn at vdd, and started again
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                                     stall <= '0;
        else if (!en_sync[1])                           stall <= '0;
        else if (restarting)                            stall <= stall == STALL_BITS'(STALL_CYCLES + PRESET_CYCLES - 1)
                                                                 ? '0 : stall + 1'b1;
        else if (!active || settled_sync[1] || range_step) stall <= '0;
        else                                            stall <= stall + 1'b1;
    end

    assign analog_en  = en_sync[1] && !restarting;
    assign unit_en[1] = en_sync[1] && code >= 2'd1;
    assign unit_en[2] = en_sync[1] && code >= 2'd2;
    assign unit_en[3] = en_sync[1] && code == 2'd3;
    assign narrow     = en_sync[1] && range_q == NARROW;
    assign narrowest  = en_sync[1] && range_q == NARROWEST;

    // the raw pin clears ready at once, ahead of the synchroniser
    assign ready = done && en;

endmodule
