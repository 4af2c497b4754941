`timescale 1ns / 1ps

module lofilter_ctrl #(
    parameter int START_CYCLES = 64,
    parameter int CHANGE_CYCLES = 16,
    parameter int PERSIST_CYCLES = 4,
    parameter int RANGE_HOLD_CYCLES = 4,
    parameter int STALL_CYCLES = 48,
    parameter int PRESET_CYCLES = 8,
    parameter int BIAS_LOSS_CYCLES = 4,
    parameter int BIAS_WAIT_CYCLES = 16,
    parameter int RESTART_LIMIT = 3,
    parameter int RESEARCH_CYCLES = 1024,
    parameter int ROOM_PERSIST_CYCLES = 16,
    parameter int BOUNCE_WINDOW_CYCLES = 64,
    parameter int BOUNCE_BLOCK_CYCLES = 1048576
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] fc_sel,
    input  logic       ceiling,
    input  logic       floor,
    input  logic       room_narrow,
    input  logic       room_narrowest,
    input  logic       loop_settled,
    input  logic       bias_good,
    output logic       ready,
    output logic       analog_en,
    output logic [3:1] unit_en,
    output logic       narrow,
    output logic       narrowest,
    output logic       fault
);

    localparam int COUNT_BITS = $clog2(START_CYCLES + 1);
    localparam int PERSIST_BITS = $clog2(PERSIST_CYCLES + 1);
    localparam int HOLD_BITS = $clog2(RANGE_HOLD_CYCLES + 1);
    localparam int STALL_BITS = $clog2(STALL_CYCLES + 1);
    localparam int PRESET_BITS = $clog2(PRESET_CYCLES + 1);
    localparam int LOSS_BITS = $clog2(BIAS_LOSS_CYCLES + 1);
    localparam int WAIT_BITS = $clog2(BIAS_WAIT_CYCLES + 1);
    localparam int RESTART_BITS = $clog2(RESTART_LIMIT + 1);
    localparam int RESEARCH_BITS = $clog2(RESEARCH_CYCLES + 1);
    localparam int ROOM_BITS = $clog2(ROOM_PERSIST_CYCLES + 1);
    localparam int WINDOW_BITS = $clog2(BOUNCE_WINDOW_CYCLES + 1);
    localparam int BLOCK_BITS = $clog2(BOUNCE_BLOCK_CYCLES + 1);

    // reset synchroniser
    logic [1:0] rst_sync;
    logic       rst_q_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= '0;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_q_n = rst_sync[1];

    // input synchronisers
    logic [1:0] en_sync;
    logic [1:0] sel_meta;
    logic [1:0] sel_sync;
    logic [1:0] sel_last;
    logic [1:0] code;
    logic [1:0] ceiling_sync;
    logic [1:0] floor_sync;
    logic [1:0] room_narrow_sync;
    logic [1:0] room_narrowest_sync;
    logic [1:0] settled_sync;
    logic [1:0] bias_sync;

    always_ff @(posedge clk or negedge rst_q_n) begin
        if (!rst_q_n) begin
            en_sync      <= '0;
            sel_meta     <= '0;
            sel_sync     <= '0;
            ceiling_sync <= '0;
            floor_sync   <= '0;
            room_narrow_sync    <= '0;
            room_narrowest_sync <= '0;
            settled_sync <= '0;
            bias_sync    <= '0;
        end else begin
            en_sync      <= {en_sync[0], en};
            sel_meta     <= fc_sel;
            sel_sync     <= sel_meta;
            ceiling_sync <= {ceiling_sync[0], ceiling};
            floor_sync   <= {floor_sync[0], floor};
            room_narrow_sync    <= {room_narrow_sync[0], room_narrow};
            room_narrowest_sync <= {room_narrowest_sync[0], room_narrowest};
            settled_sync <= {settled_sync[0], loop_settled};
            bias_sync    <= {bias_sync[0], bias_good};
        end
    end

    logic en_s, ceiling_s, floor_s, room_narrow_s, room_narrowest_s, settled_s, bias_s;
    logic settled;

    assign en_s      = en_sync[1];
    assign ceiling_s = ceiling_sync[1];
    assign floor_s   = floor_sync[1];
    assign room_narrow_s    = room_narrow_sync[1];
    assign room_narrowest_s = room_narrowest_sync[1];
    assign settled_s = settled_sync[1];
    assign bias_s    = bias_sync[1];

    // in the equilibrium with the replica off both current legs starve alike, so the window can
    // report settled with vcn near vss; the floor flag is then set, and the loop counts as unsettled
    assign settled = settled_s && !floor_s;

    // code taken after two equal samples, so that bits skewed across the synchroniser never pass a wrong value
    always_ff @(posedge clk or negedge rst_q_n) begin
        if (!rst_q_n) begin
            sel_last <= '0;
            code     <= '0;
        end else begin
            sel_last <= sel_sync;
            if (sel_sync == sel_last) code <= sel_sync;
        end
    end

    logic change;
    assign change = (sel_sync == sel_last) && (sel_sync != code);

    // start-up sequence
    typedef enum logic [1:0] {OFF, BIAS, RUN, HALT} mode_t;

    mode_t                    mode, mode_next;
    logic [PRESET_BITS-1:0]   off_count;
    logic [LOSS_BITS-1:0]     loss;
    logic [WAIT_BITS-1:0]     bias_wait;
    logic [RESTART_BITS-1:0]  restarts;
    logic [RESEARCH_BITS-1:0] research;
    logic [STALL_BITS-1:0]    stall;
    logic                     stepping;
    logic                     tracking;
    logic                     lost;
    logic                     stalled;
    logic                     researching;
    logic                     late;
    logic                     counted;

    // the range search runs only in RUN with bias-good present; a bias-good gap shorter than
    // BIAS_LOSS_CYCLES freezes it, so that a glitch never resets the range under a running loop
    assign tracking    = mode == RUN && bias_s;
    assign lost        = mode == RUN && !bias_s && loss == LOSS_BITS'(BIAS_LOSS_CYCLES - 1);
    assign stalled     = tracking && !settled && !stepping && stall == STALL_BITS'(STALL_CYCLES - 1);
    // the count runs one past RESEARCH_CYCLES - 1 and stops, so the second search falls due once
    assign researching = bias_s && research == RESEARCH_BITS'(RESEARCH_CYCLES - 1);

    // bias-good arriving late means that vdd ramped with the analog enabled and vctl unpreset, where
    // the loop can settle with vcn near vss, so the run starts from one more preset
    assign late = bias_wait == WAIT_BITS'(BIAS_WAIT_CYCLES);

    // watchdog restarts count towards halt only once the supply has had its longest ramp, because
    // a loop that tracks a ramp can hover at the edge of the settled window until vdd is up
    assign counted = research >= RESEARCH_BITS'(RESEARCH_CYCLES - 1);

    logic [1:0] range_q;
    localparam logic [1:0] WIDE = 2'd0, NARROW = 2'd1, NARROWEST = 2'd2;

    always_comb begin
        mode_next = mode;
        if (!en_s)                                                        mode_next = OFF;
        else case (mode)
            OFF:  if (off_count == PRESET_BITS'(PRESET_CYCLES - 1))       mode_next = BIAS;
            BIAS: if (bias_s && late)                                     mode_next = OFF;
                  else if (bias_s)                                        mode_next = RUN;
            RUN:  if (lost)                                               mode_next = OFF;
                  else if (stalled && counted && restarts == RESTART_BITS'(RESTART_LIMIT)) mode_next = HALT;
                  else if (stalled)                                       mode_next = OFF;
                  else if (researching && range_q != NARROWEST)           mode_next = OFF;
            default: ;
        endcase
    end

    logic done;

    always_ff @(posedge clk or negedge rst_q_n) begin
        if (!rst_q_n) begin
            mode      <= OFF;
            // rst_n is released as vdd comes up, so the first enable waits for a full preset too
            off_count <= '0;
            loss      <= '0;
            bias_wait <= '0;
            restarts  <= '0;
            research  <= '0;
        end else begin
            mode <= mode_next;

            if (mode_next != OFF || mode != OFF)                      off_count <= '0;
            else if (off_count != PRESET_BITS'(PRESET_CYCLES - 1))    off_count <= off_count + 1'b1;

            if (mode == RUN && !bias_s && !lost) loss <= loss + 1'b1;
            else                                 loss <= '0;

            if (mode != BIAS || mode_next != BIAS) bias_wait <= '0;
            else if (!late)                        bias_wait <= bias_wait + 1'b1;

            if (!en_s)                   restarts <= '0;
            else if (stalled && counted && restarts != RESTART_BITS'(RESTART_LIMIT)) restarts <= restarts + 1'b1;
            else if (done)               restarts <= '0;

            // one more search once the supply has had time to finish its ramp, counted over every
            // edge with bias-good since the enable, so that watchdog restarts during the ramp do not delay it
            if (!en_s || lost)                                               research <= '0;
            else if (bias_s && research != RESEARCH_BITS'(RESEARCH_CYCLES)) research <= research + 1'b1;
        end
    end

    // range
    // every start is in the narrowest range, for the most overdrive, and steps wider while the
    // ceiling flag holds; the analog masks that flag while vcn slews down from its preset, so it
    // counts unsettled too, because a range that is too narrow never settles. the floor flag only
    // holds the range
    // once ready, the loop steps one range narrower while the room flag of its range holds, so that
    // a part that cools or sees its supply rise keeps the overdrive of a fresh enable. the room
    // levels sit about 70 mV under the ceiling, and a wider step within BOUNCE_WINDOW_CYCLES of a
    // narrower one blocks narrower steps for BOUNCE_BLOCK_CYCLES, because the loop can settle just
    // over the ceiling trip and raise ready before the ceiling has persisted
    logic                    restart;
    logic                    frozen;
    logic [PERSIST_BITS-1:0] persist;
    logic [ROOM_BITS-1:0]    room_persist;
    logic [HOLD_BITS-1:0]    hold;
    logic [BLOCK_BITS-1:0]   blocked;
    logic                    room;
    logic                    want_wider;
    logic                    want_narrower;
    logic                    narrowing;
    logic [WINDOW_BITS-1:0]  narrowed;
    logic                    range_wait;

    assign restart       = mode_next != RUN;
    assign frozen        = mode == RUN && !bias_s;
    assign room          = range_q == WIDE ? room_narrow_s : range_q == NARROW && room_narrowest_s;
    assign want_wider    = tracking && hold == '0 && ceiling_s && !floor_s && range_q != WIDE;
    assign want_narrower = tracking && hold == '0 && done && room && !ceiling_s && !floor_s && blocked == '0;
    assign stepping      = want_wider && persist == PERSIST_BITS'(PERSIST_CYCLES - 1);
    assign narrowing     = want_narrower && room_persist == ROOM_BITS'(ROOM_PERSIST_CYCLES - 1);

    always_ff @(posedge clk or negedge rst_q_n) begin
        if (!rst_q_n) begin
            persist      <= '0;
            room_persist <= '0;
            range_q      <= NARROWEST;
        end else if (restart) begin
            persist      <= '0;
            room_persist <= '0;
            range_q      <= NARROWEST;
        end else if (frozen) begin
        end else begin
            if (!want_wider || stepping) persist <= '0;
            else                         persist <= persist + 1'b1;

            if (!want_narrower || narrowing) room_persist <= '0;
            else                             room_persist <= room_persist + 1'b1;

            if (stepping)       range_q <= range_q - 1'b1;
            else if (narrowing) range_q <= range_q + 1'b1;
        end
    end

    // bounce guard
    always_ff @(posedge clk or negedge rst_q_n) begin
        if (!rst_q_n) begin
            narrowed <= '0;
            blocked  <= '0;
        end else if (restart) begin
            narrowed <= '0;
            blocked  <= '0;
        end else if (frozen) begin
        end else begin
            if (narrowing)           narrowed <= WINDOW_BITS'(BOUNCE_WINDOW_CYCLES);
            else if (stepping)       narrowed <= '0;
            else if (narrowed != '0) narrowed <= narrowed - 1'b1;

            if (stepping && narrowed != '0) blocked <= BLOCK_BITS'(BOUNCE_BLOCK_CYCLES);
            else if (blocked != '0)         blocked <= blocked - 1'b1;
        end
    end

    // after a step the old settled flag is stale until the shifters and synchroniser have passed the new range
    always_ff @(posedge clk or negedge rst_q_n) begin
        if (!rst_q_n) begin
            hold       <= '0;
            range_wait <= 1'b0;
        end else if (restart) begin
            hold       <= '0;
            range_wait <= 1'b0;
        end else if (frozen) begin
        end else if (stepping || narrowing) begin
            hold       <= HOLD_BITS'(RANGE_HOLD_CYCLES);
            range_wait <= 1'b1;
        end else if (hold != '0) begin
            hold <= hold - 1'b1;
        end else if (settled) begin
            range_wait <= 1'b0;
        end
    end

    // watchdog
    // with en already high while vdd ramps, the loop can start without its preset and rest with vcn
    // low; a loop that has not settled for STALL_CYCLES since its last step is started again
    always_ff @(posedge clk or negedge rst_q_n) begin
        if (!rst_q_n)                                     stall <= '0;
        else if (restart || (tracking && (settled || stepping || narrowing))) stall <= '0;
        else if (tracking)                                stall <= stall + 1'b1;
    end

    // settling wait
    // a setting change only ever lengthens the wait, so ready needs START_CYCLES since the start and
    // CHANGE_CYCLES since the last change, whichever ends later
    logic [COUNT_BITS-1:0] wait_count;

    always_ff @(posedge clk or negedge rst_q_n) begin
        if (!rst_q_n) begin
            wait_count <= COUNT_BITS'(START_CYCLES);
        end else if (restart || mode != RUN) begin
            wait_count <= COUNT_BITS'(START_CYCLES);
        end else if (change && wait_count < COUNT_BITS'(CHANGE_CYCLES)) begin
            wait_count <= COUNT_BITS'(CHANGE_CYCLES);
        end else if (!frozen && wait_count != '0) begin
            wait_count <= wait_count - 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_q_n) begin
        if (!rst_q_n)     done <= 1'b0;
        else if (restart) done <= 1'b0;
        else if (frozen)  done <= done && !change;
        else              done <= tracking && wait_count == '0 && !change && !range_wait && !stepping && !narrowing && settled;
    end

    // outputs
    assign analog_en  = en_s && (mode == BIAS || mode == RUN);
    assign unit_en[1] = en_s && code >= 2'd1;
    assign unit_en[2] = en_s && code >= 2'd2;
    assign unit_en[3] = en_s && code == 2'd3;
    assign narrow     = en_s && range_q == NARROW;
    assign narrowest  = en_s && range_q == NARROWEST;
    assign fault      = mode == HALT;

    // the raw pin clears ready at once, ahead of the synchroniser
    assign ready = done && en;

endmodule
