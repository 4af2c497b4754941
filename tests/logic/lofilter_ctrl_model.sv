`timescale 1ns / 1ps

module lofilter_ctrl_model #(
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

    typedef enum logic [1:0] {OFF, BIAS, RUN, HALT} mode_t;

    // range index: 0 wide, 1 narrow, 2 narrowest
    localparam logic [1:0] WIDE = 2'd0;
    localparam logic [1:0] NARROW = 2'd1;
    localparam logic [1:0] NARROWEST = 2'd2;

    // reset release
    logic reset_first, reset_done;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_done, reset_first} <= 2'b00;
        else {reset_done, reset_first} <= {reset_first, 1'b1};

    // state
    logic [1:0] en_sync, ceiling_sync, floor_sync, room_narrow_sync, room_narrowest_sync, settled_sync, bias_sync;
    logic [1:0] fc_first, fc_second, fc_previous, code;
    mode_t mode;
    int preset_count;
    logic [1:0] range_index;
    int persist_count;
    int room_count;
    int narrower_age;
    int block_count;
    int hold_count;
    logic stale;
    int settle_count;
    logic ready_held;
    int stall_count;
    int restart_count;
    int bias_loss_count;
    int bias_wait_count;
    int research_count;
    logic research_armed;

    logic en_s, ceiling_s, floor_s, room_narrow_s, room_narrowest_s, settled_s, bias_s;
    assign en_s = en_sync[1];
    assign ceiling_s = ceiling_sync[1];
    assign floor_s = floor_sync[1];
    assign room_narrow_s = room_narrow_sync[1];
    assign room_narrowest_s = room_narrowest_sync[1];
    assign settled_s = settled_sync[1];

    // settled counts only with the floor flag clear
    logic settled;
    assign settled = settled_s & ~floor_s;
    assign bias_s = bias_sync[1];

    // outputs
    assign ready = ready_held & en;
    assign analog_en = en_s & (mode == BIAS || mode == RUN);
    assign narrow = en_s & (range_index == NARROW);
    assign narrowest = en_s & (range_index == NARROWEST);
    assign unit_en[1] = en_s & (code >= 2'd1);
    assign unit_en[2] = en_s & (code >= 2'd2);
    assign unit_en[3] = en_s & (code >= 2'd3);
    assign fault = (mode == HALT);

    // next state
    logic change;
    mode_t mode_next;
    int preset_next;
    logic [1:0] range_next;
    int persist_next;
    int room_next;
    int age_next;
    int block_next;
    int hold_next;
    logic stale_next;
    int settle_next;
    logic ready_next;
    int stall_next;
    int restart_next;
    int bias_loss_next;
    int bias_wait_next;
    int research_next;
    logic armed_next;

    logic hold_over, call_wider, step, expired, research_due, counted;
    logic room_flag, call_narrower, step_narrower;

    always_comb begin
        change = (fc_second == fc_previous) && (fc_second != code);

        mode_next = mode;
        preset_next = preset_count;
        range_next = range_index;
        persist_next = persist_count;
        room_next = room_count;
        age_next = narrower_age;
        block_next = block_count;
        hold_next = hold_count;
        stale_next = stale;
        settle_next = settle_count;
        ready_next = ready_held;
        stall_next = stall_count;
        restart_next = restart_count;
        bias_loss_next = bias_loss_count;
        bias_wait_next = 0;
        counted = research_count + 1 >= RESEARCH_CYCLES;
        research_next = research_count;
        armed_next = research_armed;

        hold_over = 1'b0;
        call_wider = 1'b0;
        step = 1'b0;
        room_flag = 1'b0;
        call_narrower = 1'b0;
        step_narrower = 1'b0;
        expired = 1'b0;
        research_due = 1'b0;

        if (ready_held || !en_s) restart_next = 0;
        if (!en_s) armed_next = 1'b1;

        // second search, counted over every edge with bias-good since the enable, in any mode
        if (!en_s) begin
            research_next = 0;
        end else if (bias_s) begin
            if (research_count < RESEARCH_CYCLES) research_next = research_count + 1;
            if (research_armed && research_count + 1 == RESEARCH_CYCLES) begin
                armed_next = 1'b0;
                research_due = mode == RUN && range_index != NARROWEST;
            end
        end

        // mode
        if (!en_s) begin
            if (mode != OFF) preset_next = 0;
            else if (preset_count < PRESET_CYCLES) preset_next = preset_count + 1;
            mode_next = OFF;
        end else begin
            case (mode)
                OFF: begin
                    if (preset_count + 1 >= PRESET_CYCLES) mode_next = BIAS;
                    if (preset_count < PRESET_CYCLES) preset_next = preset_count + 1;
                end
                // a late bias-good means a ramp without preset, so one more preset first
                BIAS: begin
                    if (bias_s && bias_wait_count >= BIAS_WAIT_CYCLES) begin
                        mode_next = OFF;
                        preset_next = 0;
                    end else if (bias_s) begin
                        mode_next = RUN;
                    end else begin
                        bias_wait_next = bias_wait_count < BIAS_WAIT_CYCLES ? bias_wait_count + 1 : bias_wait_count;
                    end
                end
                HALT: ;
                RUN: begin
                    if (!bias_s) begin
                        // frozen, but for a change of the setting
                        if (change) begin
                            ready_next = 1'b0;
                            if (settle_count < CHANGE_CYCLES) settle_next = CHANGE_CYCLES;
                        end
                        if (bias_loss_count + 1 >= BIAS_LOSS_CYCLES) begin
                            mode_next = OFF;
                            preset_next = 0;
                            armed_next = 1'b1;
                            research_next = 0;
                        end else begin
                            bias_loss_next = bias_loss_count + 1;
                        end
                    end else begin
                        bias_loss_next = 0;

                        // range search
                        hold_over = (hold_count == 0);
                        if (!hold_over) hold_next = hold_count - 1;
                        call_wider = ceiling_s && !floor_s && range_index != WIDE && hold_over;
                        persist_next = call_wider ? persist_count + 1 : 0;

                        // narrower only from ready, on the room flag of the range in use
                        case (range_index)
                            WIDE: room_flag = room_narrow_s;
                            NARROW: room_flag = room_narrowest_s;
                            default: room_flag = 1'b0;
                        endcase
                        call_narrower = ready_held && room_flag && !ceiling_s && !floor_s && hold_over
                                        && block_count == 0;
                        room_next = call_narrower ? room_count + 1 : 0;

                        if (persist_next >= PERSIST_CYCLES) begin
                            step = 1'b1;
                            persist_next = 0;
                            hold_next = RANGE_HOLD_CYCLES;
                            stale_next = 1'b1;
                            range_next = range_index - 2'd1;
                        end else if (room_next >= ROOM_PERSIST_CYCLES) begin
                            step_narrower = 1'b1;
                            room_next = 0;
                            hold_next = RANGE_HOLD_CYCLES;
                            stale_next = 1'b1;
                            range_next = range_index + 2'd1;
                        end else if (hold_over && stale && settled) begin
                            stale_next = 1'b0;
                        end

                        // bounce guard
                        // the age counts edges since the last narrower step and stops at the window, where a
                        // wider step or a restart also puts it
                        if (step_narrower) age_next = 0;
                        else if (step) age_next = BOUNCE_WINDOW_CYCLES;
                        else if (narrower_age < BOUNCE_WINDOW_CYCLES) age_next = narrower_age + 1;
                        if (step && narrower_age < BOUNCE_WINDOW_CYCLES) block_next = BOUNCE_BLOCK_CYCLES;
                        else if (block_count > 0) block_next = block_count - 1;

                        // settling count and ready
                        if (change && settle_count < CHANGE_CYCLES) settle_next = CHANGE_CYCLES;
                        else if (settle_count > 0) settle_next = settle_count - 1;
                        ready_next = (settle_count == 0) && !change && !stale && !step && !step_narrower && settled;

                        // watchdog
                        if (step || step_narrower || settled) begin
                            stall_next = 0;
                        end else if (stall_count + 1 >= STALL_CYCLES) begin
                            expired = 1'b1;
                            stall_next = 0;
                        end else begin
                            stall_next = stall_count + 1;
                        end

                        // restarts count only once the supply has had its longest ramp
                        if (expired) begin
                            if (counted && restart_count >= RESTART_LIMIT) begin
                                mode_next = HALT;
                            end else begin
                                mode_next = OFF;
                                if (counted) restart_next = restart_count + 1;
                            end
                            preset_next = 0;
                        end else if (research_due) begin
                            mode_next = OFF;
                            preset_next = 0;
                        end
                    end
                end
            endcase
        end

        // every mode but run, and the edge that leaves it
        if (mode != RUN || mode_next != RUN) begin
            range_next = NARROWEST;
            persist_next = 0;
            room_next = 0;
            age_next = BOUNCE_WINDOW_CYCLES;
            block_next = 0;
            hold_next = 0;
            stale_next = 1'b0;
            settle_next = START_CYCLES;
            ready_next = 1'b0;
            stall_next = 0;
            bias_loss_next = 0;
        end
    end

    always_ff @(posedge clk or negedge reset_done) begin
        if (!reset_done) begin
            en_sync <= '0;
            ceiling_sync <= '0;
            floor_sync <= '0;
            room_narrow_sync <= '0;
            room_narrowest_sync <= '0;
            settled_sync <= '0;
            bias_sync <= '0;
            fc_first <= '0;
            fc_second <= '0;
            fc_previous <= '0;
            code <= '0;
            mode <= OFF;
            preset_count <= 0;
            range_index <= NARROWEST;
            persist_count <= 0;
            room_count <= 0;
            narrower_age <= BOUNCE_WINDOW_CYCLES;
            block_count <= 0;
            hold_count <= 0;
            stale <= 1'b0;
            settle_count <= START_CYCLES;
            ready_held <= 1'b0;
            stall_count <= 0;
            restart_count <= 0;
            bias_loss_count <= 0;
            bias_wait_count <= 0;
            research_count <= 0;
            research_armed <= 1'b1;
        end else begin
            en_sync <= {en_sync[0], en};
            ceiling_sync <= {ceiling_sync[0], ceiling};
            floor_sync <= {floor_sync[0], floor};
            room_narrow_sync <= {room_narrow_sync[0], room_narrow};
            room_narrowest_sync <= {room_narrowest_sync[0], room_narrowest};
            settled_sync <= {settled_sync[0], loop_settled};
            bias_sync <= {bias_sync[0], bias_good};
            fc_first <= fc_sel;
            fc_second <= fc_first;
            fc_previous <= fc_second;
            if (change) code <= fc_second;
            mode <= mode_next;
            preset_count <= preset_next;
            range_index <= range_next;
            persist_count <= persist_next;
            room_count <= room_next;
            narrower_age <= age_next;
            block_count <= block_next;
            hold_count <= hold_next;
            stale <= stale_next;
            settle_count <= settle_next;
            ready_held <= ready_next;
            stall_count <= stall_next;
            restart_count <= restart_next;
            bias_loss_count <= bias_loss_next;
            bias_wait_count <= bias_wait_next;
            research_count <= research_next;
            research_armed <= armed_next;
        end
    end

endmodule
