`timescale 1ns / 1ps

module logic_bench;

    localparam int PERIOD = 1000;
    localparam int HALF = PERIOD / 2;
    localparam int DRIVE = 300;
    localparam int MESSAGE_LIMIT = 4;
    localparam int RANDOM_SEED = 20261225;
    localparam longint TIME_LIMIT = 64'd2_000_000_000;
    localparam int STALL_CYCLES = 48;
    localparam int PRESET_CYCLES = 8;
    localparam int RESEARCH_CYCLES = 1024;
    localparam int ROOM_PERSIST_CYCLES = 16;
    localparam int BOUNCE_WINDOW_CYCLES = 64;
    localparam int BOUNCE_BLOCK_CYCLES = 1048576;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic [1:0] fc_sel = 2'd0;
    logic ceiling, floor, room_narrow, room_narrowest, loop_settled, bias_good;

    always #HALF clk = ~clk;

    // rtl and model
    logic ready, analog_en, narrow, narrowest, fault;
    logic [3:1] unit_en;
    logic model_ready, model_analog_en, model_narrow, model_narrowest, model_fault;
    logic [3:1] model_unit_en;

    lofilter_ctrl dut (.*);

    lofilter_ctrl_model model (
        .*,
        .ready    (model_ready),
        .analog_en(model_analog_en),
        .unit_en  (model_unit_en),
        .narrow   (model_narrow),
        .narrowest(model_narrowest),
        .fault    (model_fault)
    );

    // analog stand-in, driven from the rtl's outputs
    int fit_range;
    int floor_index;
    int bias_delay;
    int settle_delay;
    int ceiling_delay;
    bit supply_ok;
    bit never_settles;
    bit settles_over_ceiling;
    int plant_offset;
    int on_cycles, range_cycles, tune_cycles;
    logic [5:0] last_setting;
    logic plant_ceiling = 1'b0, plant_floor = 1'b0, plant_settled = 1'b0, plant_bias = 1'b0;
    logic plant_room_narrow = 1'b0, plant_room_narrowest = 1'b0;

    // -1 leaves a flag to the stand-in
    int force_ceiling, force_floor, force_settled, force_bias;
    int force_room_narrow, force_room_narrowest;

    assign ceiling = force_ceiling < 0 ? plant_ceiling : force_ceiling[0];
    assign floor = force_floor < 0 ? plant_floor : force_floor[0];
    assign room_narrow = force_room_narrow < 0 ? plant_room_narrow : force_room_narrow[0];
    assign room_narrowest = force_room_narrowest < 0 ? plant_room_narrowest : force_room_narrowest[0];
    assign loop_settled = force_settled < 0 ? plant_settled : force_settled[0];
    assign bias_good = force_bias < 0 ? plant_bias : force_bias[0];

    function automatic int range_of(input logic wide_narrow, input logic wide_narrowest);
        if (wide_narrowest === 1'b1) return 2;
        if (wide_narrow === 1'b1) return 1;
        return 0;
    endfunction

    task automatic plant_defaults();
        fit_range = 2;
        floor_index = 0;
        bias_delay = 2;
        settle_delay = 10;
        ceiling_delay = 3;
        supply_ok = 1'b1;
        never_settles = 1'b0;
        settles_over_ceiling = 1'b0;
        plant_offset = 200;
        force_ceiling = -1;
        force_floor = -1;
        force_settled = -1;
        force_bias = -1;
        force_room_narrow = -1;
        force_room_narrowest = -1;
    endtask

    initial plant_defaults();

    always @(posedge clk) begin
        #(plant_offset);
        if (analog_en === 1'b1) on_cycles++;
        else on_cycles = 0;
        if ({narrow, narrowest, unit_en, analog_en} !== last_setting) range_cycles = 0;
        else range_cycles++;
        last_setting = {narrow, narrowest, unit_en, analog_en};

        plant_bias = analog_en === 1'b1 && supply_ok && on_cycles >= bias_delay;
        if (plant_bias && range_cycles > 0) tune_cycles++;
        else tune_cycles = 0;
        plant_settled = tune_cycles >= settle_delay && !never_settles
                        && (range_of(narrow, narrowest) <= fit_range
                            || settles_over_ceiling && range_of(narrow, narrowest) == fit_range + 1);
        plant_ceiling = analog_en === 1'b1 && range_of(narrow, narrowest) > fit_range
                        && range_cycles >= ceiling_delay && on_cycles >= ceiling_delay;
        plant_floor = analog_en === 1'b1 && range_of(narrow, narrowest) < floor_index
                      && tune_cycles >= settle_delay;
        plant_room_narrow = analog_en === 1'b1 && range_of(narrow, narrowest) == 0 && fit_range >= 1
                            && range_cycles >= ceiling_delay && on_cycles >= ceiling_delay;
        plant_room_narrowest = analog_en === 1'b1 && range_of(narrow, narrowest) == 1 && fit_range >= 2
                               && range_cycles >= ceiling_delay && on_cycles >= ceiling_delay;
    end

    // restarts seen from outside
    int enable_drops = 0;

    always @(negedge analog_en) if (analog_en === 1'b0) enable_drops++;

    // comparison, just before and just after each rising edge
    int failures = 0;
    int sequence_failures = 0;
    int messages = 0;
    string sequence_name = "start";
    logic [5:0] cycle_mismatch = '0;
    int cycle = 0;

    function automatic logic [5:0] differences();
        differences[0] = ready !== model_ready;
        differences[1] = analog_en !== model_analog_en;
        differences[2] = unit_en !== model_unit_en;
        differences[3] = narrow !== model_narrow;
        differences[4] = narrowest !== model_narrowest;
        differences[5] = fault !== model_fault;
    endfunction

    task automatic compare(input string when);
        logic [5:0] found;
        found = differences();
        if (found != 0 && messages < MESSAGE_LIMIT) begin
            messages++;
            $display("mismatch %s cycle %0d %s edge: rtl ready %b analog_en %b unit_en %b narrow %b narrowest %b fault %b, model %b %b %b %b %b %b",
                     sequence_name, cycle, when, ready, analog_en, unit_en, narrow, narrowest, fault,
                     model_ready, model_analog_en, model_unit_en, model_narrow, model_narrowest, model_fault);
        end
        cycle_mismatch |= found;
    endtask

    initial begin
        #(HALF - 1);
        forever begin
            compare("before");
            #2;
            compare("after");
            for (int bit_index = 0; bit_index < 6; bit_index++) begin
                if (cycle_mismatch[bit_index]) begin
                    failures++;
                    sequence_failures++;
                end
            end
            cycle_mismatch = '0;
            cycle++;
            #(PERIOD - 2);
        end
    end

    // stimulus helpers; every change falls between edges
    task automatic edges(input int count);
        repeat (count) @(posedge clk);
        #(DRIVE);
    endtask

    task automatic at_fraction(input real fraction);
        @(posedge clk);
        #(fraction * PERIOD);
    endtask

    task automatic begin_sequence(input string name);
        sequence_name = name;
        sequence_failures = 0;
        messages = 0;
        plant_defaults();
        en = 1'b0;
        fc_sel = 2'd0;
        rst_n = 1'b0;
        edges(3);
        rst_n = 1'b1;
        edges(3);
    endtask

    task automatic end_sequence();
        edges(2);
        $display("sequence %-24s mismatches %0d", sequence_name, sequence_failures);
    endtask

    // a stimulus that misses its state is a failure of the bench
    task automatic miss(input string text);
        $display("sequence %s: %s", sequence_name, text);
        failures++;
        sequence_failures++;
    endtask

    task automatic wait_ready(input int limit);
        int waited;
        edges(4);
        waited = 4;
        while (ready !== 1'b1 && waited < limit) begin
            edges(1);
            waited++;
        end
        if (ready !== 1'b1) begin
            miss($sformatf("ready not reached within %0d cycles", limit));
        end
    endtask

    task automatic wait_range(input int range_index, input int limit);
        int waited;
        waited = 0;
        while (range_of(narrow, narrowest) != range_index && waited < limit) begin
            edges(1);
            waited++;
        end
        if (range_of(narrow, narrowest) != range_index) begin
            miss($sformatf("range %0d not reached within %0d cycles", range_index, limit));
        end
    endtask

    task automatic wait_fault(input int limit);
        int waited;
        waited = 0;
        while (fault !== 1'b1 && waited < limit) begin
            edges(1);
            waited++;
        end
        if (fault !== 1'b1) begin
            miss($sformatf("fault not raised within %0d cycles", limit));
        end
    endtask

    task automatic wait_enable(input int limit);
        int waited;
        waited = 0;
        while (analog_en !== 1'b1 && waited < limit) begin
            edges(1);
            waited++;
        end
        if (analog_en !== 1'b1) begin
            miss($sformatf("analog_en not raised within %0d cycles", limit));
        end
    endtask

    // analog_en rising at an exact edge
    task automatic expect_enable(input int expected, input string after);
        int waited;
        bit low_seen;
        waited = 0;
        low_seen = analog_en !== 1'b1;
        while (!(low_seen && analog_en === 1'b1) && waited < expected + 20) begin
            edges(1);
            waited++;
            if (analog_en !== 1'b1) low_seen = 1'b1;
        end
        if (!(low_seen && analog_en === 1'b1)) begin
            miss($sformatf("analog_en not raised within %0d edges of %s", waited, after));
        end else if (waited != expected) begin
            miss($sformatf("analog_en raised %0d edges after %s, not %0d", waited, after, expected));
        end
    endtask

    task automatic reset_pulse(input int length);
        rst_n = 1'b0;
        edges(length);
        rst_n = 1'b1;
    endtask

    // directed sequences
    task automatic enable_and_disable();
        begin_sequence("enable_disable");
        fc_sel = 2'd2;
        edges(4);
        en = 1'b1;
        wait_ready(200);
        edges(20);
        en = 1'b0;
        edges(20);
        en = 1'b1;
        wait_ready(200);
        edges(10);
        at_fraction(0.7);
        en = 1'b0;
        edges(12);
        fc_sel = 2'd3;
        en = 1'b1;
        edges(5);
        en = 1'b0;
        edges(3);
        en = 1'b1;
        edges(12);
        en = 1'b0;
        edges(6);
        fc_sel = 2'd0;
        en = 1'b1;
        wait_ready(200);
        edges(5);
        en = 1'b0;
        end_sequence();
    endtask

    task automatic reset_phases();
        real fractions[5] = '{0.05, 0.25, 0.5, 0.75, 0.95};
        begin_sequence("reset_phases");
        fc_sel = 2'd3;
        en = 1'b1;
        wait_ready(200);
        for (int shift = 0; shift < 3; shift++) begin
            for (int index = 0; index < 5; index++) begin
                at_fraction(fractions[index]);
                rst_n = 1'b0;
                repeat (1 + (index + shift) % 3) @(posedge clk);
                #(fractions[(index + shift + 1) % 5] * PERIOD);
                rst_n = 1'b1;
                #(PERIOD / 2);
                // the reset lands in run, in the preset and in bias
                if (shift == 0) begin
                    wait_ready(200);
                end else if (shift == 1) begin
                    edges(4 + index);
                end else begin
                    wait_enable(40);
                    edges(index % 3);
                end
            end
        end

        // a pulse inside one period and one across an edge
        wait_ready(200);
        at_fraction(0.2);
        rst_n = 1'b0;
        #(0.5 * PERIOD);
        rst_n = 1'b1;
        wait_ready(200);
        at_fraction(0.8);
        rst_n = 1'b0;
        #(0.4 * PERIOD);
        rst_n = 1'b1;
        wait_ready(200);
        end_sequence();
    endtask

    // analog_en rises two edges through the reset synchroniser plus the preset count after the release,
    // and three edges after en once the count is over. a reset anywhere starts the count again
    task automatic reset_preset();
        int leads[5] = '{2, 6, 7, 8, 20};
        int lows[6] = '{1, 2, 4, 8, 9, 16};
        int drops;
        begin_sequence("reset_preset");
        fc_sel = 2'd2;

        // en high through the release
        en = 1'b1;
        reset_pulse(2);
        expect_enable(2 + PRESET_CYCLES, "the release with en high");
        wait_ready(200);

        // en raised after the release
        for (int index = 0; index < 5; index++) begin
            en = 1'b0;
            reset_pulse(2);
            edges(leads[index]);
            en = 1'b1;
            expect_enable(leads[index] < PRESET_CYCLES - 1 ? 2 + PRESET_CYCLES - leads[index] : 3,
                          $sformatf("en raised %0d edges after the release", leads[index]));
            wait_ready(200);
        end

        // later falls of en
        for (int index = 0; index < 6; index++) begin
            edges(5);
            en = 1'b0;
            edges(lows[index]);
            en = 1'b1;
            expect_enable(lows[index] < PRESET_CYCLES ? 3 + PRESET_CYCLES - lows[index] : 3,
                          $sformatf("en low for %0d edges", lows[index]));
            wait_ready(200);
        end

        // bias-good loss restart
        drops = enable_drops;
        force_bias = 0;
        while (enable_drops == drops) edges(1);
        force_bias = -1;
        expect_enable(PRESET_CYCLES, "the restart on a loss of bias-good");
        wait_ready(200);

        // resets in run and presets
        reset_pulse(1);
        expect_enable(2 + PRESET_CYCLES, "a reset in run");
        wait_ready(200);
        en = 1'b0;
        edges(2);
        en = 1'b1;
        edges(4);
        reset_pulse(1);
        expect_enable(2 + PRESET_CYCLES, "a reset in the preset after a fall of en");
        wait_ready(200);
        reset_pulse(1);
        edges(8);
        reset_pulse(3);
        expect_enable(2 + PRESET_CYCLES, "a reset in the count after a reset");
        wait_ready(200);

        // start ended in bias
        supply_ok = 1'b0;
        reset_pulse(1);
        expect_enable(2 + PRESET_CYCLES, "a reset with bias-good low");
        edges(2);
        en = 1'b0;
        edges(2);
        en = 1'b1;
        expect_enable(1 + PRESET_CYCLES, "en low for 2 edges in bias");
        supply_ok = 1'b1;
        wait_ready(200);
        end_sequence();
    endtask

    task automatic setting_changes();
        begin_sequence("setting_changes");
        en = 1'b1;
        wait_enable(40);
        edges(3);
        fc_sel = 2'd1;
        edges(20);
        fc_sel = 2'd3;
        edges(30);
        fc_sel = 2'd2;
        edges(3);
        fc_sel = 2'd1;
        wait_ready(200);
        edges(10);
        fc_sel = 2'd0;
        wait_ready(60);
        edges(5);

        // a change at each point of a range step
        for (int delay = 0; delay < 10; delay += 3) begin
            en = 1'b0;
            fit_range = 1;
            edges(12);
            en = 1'b1;
            wait_range(1, 200);
            edges(delay);
            fc_sel = fc_sel + 2'd1;
            edges(1);
            fc_sel = fc_sel + 2'd1;
            wait_ready(200);
            edges(3);
        end
        end_sequence();
    endtask

    task automatic skewed_settings();
        begin_sequence("skewed_settings");
        en = 1'b1;
        wait_ready(200);

        // one bit a fraction of a period after the other
        at_fraction(0.3);
        fc_sel[0] = 1'b1;
        #(0.3 * PERIOD);
        fc_sel[1] = 1'b1;
        edges(25);
        at_fraction(0.1);
        fc_sel[1] = 1'b0;
        #(0.8 * PERIOD);
        fc_sel[0] = 1'b0;
        edges(25);

        // across an edge
        at_fraction(0.8);
        fc_sel[0] = 1'b1;
        #(0.4 * PERIOD);
        fc_sel[1] = 1'b1;
        edges(25);
        at_fraction(0.9);
        fc_sel[0] = 1'b0;
        #(0.2 * PERIOD);
        fc_sel[1] = 1'b0;
        edges(25);
        at_fraction(0.6);
        fc_sel[1] = 1'b1;
        #(0.6 * PERIOD);
        fc_sel[0] = 1'b1;
        edges(25);
        at_fraction(0.95);
        fc_sel = 2'b01;
        #(0.1 * PERIOD);
        fc_sel = 2'b10;
        edges(25);
        at_fraction(0.7);
        fc_sel[0] = 1'b1;
        #(0.5 * PERIOD);
        fc_sel[1] = 1'b0;
        edges(25);
        end_sequence();
    endtask

    task automatic chattering_flags();
        begin_sequence("chattering_flags");
        fc_sel = 2'd1;
        en = 1'b1;
        wait_ready(200);

        // never four clocks alone
        for (int burst = 1; burst < 4; burst++) begin
            repeat (6) begin
                force_ceiling = 1;
                edges(burst);
                force_ceiling = 0;
                edges(1);
            end
            force_ceiling = -1;
            edges(4);
        end

        // every clock at another phase
        for (int index = 0; index < 12; index++) begin
            at_fraction(0.1 + 0.07 * index);
            force_ceiling = index % 2;
        end
        force_ceiling = -1;
        edges(6);

        // floor interrupting the ceiling's calls
        force_ceiling = 1;
        repeat (5) begin
            edges(3);
            force_floor = 1;
            edges(1);
            force_floor = 0;
        end
        force_floor = -1;
        force_ceiling = -1;
        edges(6);

        // settled chattering with the ceiling held
        force_ceiling = 1;
        force_settled = 1;
        repeat (4) begin
            edges(2);
            force_settled = 0;
            edges(1);
            force_settled = 1;
        end
        edges(8);
        force_settled = -1;
        force_ceiling = -1;
        fit_range = 1;
        wait_ready(200);

        // settled chattering while running
        repeat (10) begin
            force_settled = 0;
            edges(1);
            force_settled = 1;
            edges(2);
        end
        force_settled = -1;
        wait_ready(100);
        end_sequence();
    endtask

    task automatic both_flags();
        begin_sequence("both_flags");
        fc_sel = 2'd3;
        en = 1'b1;
        wait_ready(200);
        force_ceiling = 1;
        force_floor = 1;
        edges(20);
        force_floor = 0;
        edges(12);
        force_ceiling = 0;
        force_floor = 1;
        force_settled = 1;
        edges(20);
        force_ceiling = 1;
        edges(10);
        force_floor = 0;
        edges(2);
        force_floor = 1;
        edges(10);
        force_ceiling = -1;
        force_floor = -1;
        force_settled = -1;
        fit_range = 0;
        wait_ready(200);
        end_sequence();
    endtask

    task automatic late_bias();
        begin_sequence("late_bias");
        supply_ok = 1'b0;
        fc_sel = 2'd1;
        en = 1'b1;
        edges(150);
        supply_ok = 1'b1;
        wait_ready(200);

        // a ceiling flag while bias-good is low
        en = 1'b0;
        supply_ok = 1'b0;
        fit_range = 1;
        edges(12);
        en = 1'b1;
        edges(80);
        supply_ok = 1'b1;
        wait_ready(200);

        // bias-good chattering at its trip
        en = 1'b0;
        fit_range = 2;
        edges(12);
        en = 1'b1;
        force_bias = 0;
        edges(20);
        for (int index = 0; index < 24; index++) begin
            force_bias = 1;
            edges(1 + index % 3);
            force_bias = 0;
            edges(1 + (index * 5) % 7);
        end
        force_bias = -1;
        wait_ready(200);
        end_sequence();
    endtask

    task automatic bias_losses();
        int lengths[8] = '{1, 3, 4, 1, 5, 2, 40, 3};
        begin_sequence("bias_losses");
        fc_sel = 2'd2;
        en = 1'b1;
        wait_ready(200);
        for (int index = 0; index < 8; index++) begin
            edges(10);
            force_bias = 0;
            edges(lengths[index]);
            force_bias = -1;
            wait_ready(200);
        end

        // with a setting change inside the loss
        edges(10);
        force_bias = 0;
        edges(1);
        fc_sel = 2'd1;
        edges(2);
        force_bias = -1;
        wait_ready(200);

        // inside the hold after a step, and before the settling count ends
        en = 1'b0;
        fit_range = 1;
        edges(12);
        en = 1'b1;
        wait_range(1, 200);
        edges(1);
        force_bias = 0;
        edges(2);
        force_bias = -1;
        wait_ready(200);
        en = 1'b0;
        edges(12);
        en = 1'b1;
        edges(40);
        force_bias = 0;
        edges(3);
        force_bias = -1;
        wait_ready(200);
        end_sequence();
    endtask

    task automatic slow_ramp();
        begin_sequence("slow_ramp");
        fc_sel = 2'd3;
        supply_ok = 1'b0;
        fit_range = 1;
        en = 1'b1;
        edges(100);

        // the ceiling holds while bias-good rises
        supply_ok = 1'b1;
        wait_range(1, 100);
        wait_ready(200);
        edges(300);

        // the supply is up, and the narrowest range fits
        fit_range = 2;
        wait_range(2, 1000);
        wait_ready(200);
        edges(1200);

        // a loss of bias-good arms the second search again
        fit_range = 1;
        force_bias = 0;
        edges(10);
        force_bias = -1;
        wait_range(1, 200);
        wait_ready(200);
        edges(200);
        fit_range = 2;
        wait_range(2, 1100);
        wait_ready(200);
        edges(50);
        end_sequence();
    endtask

    // watchdog restarts late in the ramp must not put the second search off
    task automatic ramp_restarts();
        int supply_cycle;
        begin_sequence("ramp_restarts");
        fc_sel = 2'd1;
        supply_ok = 1'b0;
        fit_range = 1;
        en = 1'b1;
        edges(100);

        supply_ok = 1'b1;
        supply_cycle = cycle;
        wait_range(1, 100);
        never_settles = 1'b1;
        edges(60);
        never_settles = 1'b0;
        wait_range(1, 200);
        wait_ready(200);

        // due at the 1024th edge of bias-good since the supply came up; the restart's preset and
        // bias wait, about twelve edges without bias-good, do not count
        fit_range = 2;
        wait_range(2, 1100);
        if (cycle - supply_cycle > RESEARCH_CYCLES + 24) begin
            miss($sformatf("second search %0d cycles after the supply, later than %0d", cycle - supply_cycle, RESEARCH_CYCLES + 24));
        end
        wait_ready(200);
        end_sequence();
    endtask

    // the equilibrium with the replica off: settled and floor both set, which must never give ready
    task automatic replica_off_settle();
        int restarts_seen;
        bit ready_seen;
        begin_sequence("replica_off_settle");
        fc_sel = 2'd2;
        force_settled = 1;
        force_floor = 1;
        en = 1'b1;
        restarts_seen = 0;
        ready_seen = 1'b0;
        repeat (200) begin
            logic was_enabled;
            was_enabled = analog_en;
            edges(1);
            if (ready === 1'b1) ready_seen = 1'b1;
            if (was_enabled === 1'b1 && analog_en === 1'b0) restarts_seen++;
        end
        if (ready_seen || restarts_seen < 2) begin
            miss($sformatf("ready %0s and %0d restarts in 200 cycles with settled and floor set", ready_seen ? "rose" : "stayed low", restarts_seen));
        end
        force_settled = -1;
        force_floor = -1;
        wait_ready(200);
        end_sequence();
    endtask

    task automatic never_settles_loop();
        begin_sequence("never_settles");
        fc_sel = 2'd1;
        never_settles = 1'b1;
        en = 1'b1;
        wait_fault(1600);
        edges(50);
        en = 1'b0;
        edges(12);
        never_settles = 1'b0;
        en = 1'b1;
        wait_ready(200);

        // ready between the restarts clears their count
        never_settles = 1'b1;
        edges(150);
        never_settles = 1'b0;
        wait_ready(200);
        never_settles = 1'b1;
        edges(300);
        never_settles = 1'b0;
        en = 1'b0;
        edges(12);

        // unsettled after a step
        en = 1'b1;
        fit_range = 0;
        wait_range(1, 200);
        never_settles = 1'b1;
        wait_fault(1600);
        en = 1'b0;
        edges(20);
        end_sequence();
    endtask

    task automatic short_enable_drops();
        begin_sequence("short_enable_drops");
        fc_sel = 2'd3;
        en = 1'b1;
        wait_ready(200);

        // one clock low
        en = 1'b0;
        edges(1);
        en = 1'b1;
        wait_ready(200);

        // inside one period, and across one edge
        at_fraction(0.2);
        en = 1'b0;
        #(0.5 * PERIOD);
        en = 1'b1;
        edges(10);
        at_fraction(0.8);
        en = 1'b0;
        #(0.4 * PERIOD);
        en = 1'b1;
        wait_ready(200);

        // during the preset
        en = 1'b0;
        edges(2);
        en = 1'b1;
        edges(4);
        en = 1'b0;
        edges(1);
        en = 1'b1;
        wait_ready(200);
        end_sequence();
    endtask

    task automatic dips_after_steps();
        begin_sequence("dips_after_steps");
        fc_sel = 2'd2;
        fit_range = 0;
        for (int length = 1; length < 4; length++) begin
            for (int start = 0; start < 7; start++) begin
                en = 1'b0;
                edges(12);
                en = 1'b1;
                wait_range(1, 200);
                edges(start);
                force_bias = 0;
                edges(length);
                force_bias = -1;
                wait_range(0, 100);
                wait_ready(200);
            end
        end
        end_sequence();
    endtask

    task automatic wait_model_count(input int target, input int limit);
        int waited;
        waited = 0;
        while (model.research_count != target && waited < limit) begin
            edges(1);
            waited++;
        end
        if (model.research_count != target) begin
            miss($sformatf("count %0d not reached within %0d cycles", target, limit));
        end
    endtask

    // state left over from before a restart
    task automatic restarts_midway();
        begin_sequence("restarts_midway");
        fc_sel = 2'd1;
        fit_range = 1;
        en = 1'b1;
        wait_range(1, 200);
        edges(2);
        en = 1'b0;
        fit_range = 2;
        edges(1);
        en = 1'b1;
        wait_ready(200);

        for (int length = 4; length < 6; length++) begin
            never_settles = 1'b1;
            edges(30);
            force_bias = 0;
            edges(length);
            force_bias = -1;
            edges(40);
            never_settles = 1'b0;
            wait_ready(200);
        end
        never_settles = 1'b1;
        edges(30);
        en = 1'b0;
        edges(1);
        en = 1'b1;
        edges(60);
        never_settles = 1'b0;
        wait_ready(200);

        // three calls for a step, then the enable drops
        fit_range = 1;
        wait_range(1, 200);
        wait_ready(200);
        force_ceiling = 1;
        ceiling_delay = 0;
        edges(3);
        force_ceiling = -1;
        en = 1'b0;
        edges(1);
        en = 1'b1;
        wait_range(1, 200);
        wait_ready(200);
        ceiling_delay = 3;

        // losses of bias-good between the watchdog's restarts
        never_settles = 1'b1;
        edges(70);
        force_bias = 0;
        edges(5);
        force_bias = -1;
        edges(70);
        force_bias = 0;
        edges(6);
        force_bias = -1;
        wait_fault(1600);
        en = 1'b0;
        never_settles = 1'b0;
        edges(12);
        end_sequence();
    endtask

    task automatic second_search_rules();
        begin_sequence("second_search_rules");
        fc_sel = 2'd2;
        en = 1'b1;

        // due in the narrowest range, which uses it up
        wait_ready(200);
        edges(1100);
        fit_range = 1;
        wait_range(1, 200);
        wait_ready(200);
        never_settles = 1'b1;
        edges(70);
        never_settles = 1'b0;
        wait_range(1, 200);
        wait_ready(200);
        fit_range = 2;
        edges(1100);

        // a new enable arms it again
        en = 1'b0;
        fit_range = 1;
        edges(12);
        en = 1'b1;
        wait_range(1, 200);
        wait_ready(200);
        fit_range = 2;

        // short losses of bias-good on the way
        edges(300);
        force_bias = 0;
        edges(2);
        force_bias = -1;
        edges(300);
        force_bias = 0;
        edges(3);
        force_bias = -1;
        wait_range(2, 1100);
        wait_ready(200);
        end_sequence();
    endtask

    // the watchdog's 48th edge on the 1024th edge of bias-good
    task automatic both_due();
        for (int trial = 0; trial < 2; trial++) begin
            begin_sequence(trial == 0 ? "both_due_halt" : "both_due_settle");
            fc_sel = 2'd3;
            fit_range = 1;
            en = 1'b1;
            wait_range(1, 200);
            wait_ready(200);
            wait_model_count(RESEARCH_CYCLES - STALL_CYCLES - 2, 1100);
            force_settled = 0;
            edges(60);
            if (trial == 0) begin
                wait_fault(400);
            end else begin
                force_settled = -1;
                wait_ready(200);
                fit_range = 2;
                edges(1200);
            end
            en = 1'b0;
            edges(4);
            end_sequence();
        end
    endtask

    // a change seen at each settling count near its reload
    task automatic changes_at_count();
        int targets[7] = '{17, 16, 15, 14, 2, 1, 0};
        begin_sequence("changes_at_count");
        for (int index = 0; index < 7; index++) begin
            en = 1'b0;
            edges(12);
            en = 1'b1;
            fc_sel = 2'(index % 4);
            edges(6);
            while (model.settle_count != targets[index] + 3 && model.settle_count != 0) edges(1);
            fc_sel = fc_sel + 2'd1;
            wait_ready(200);
            edges(2);
        end
        end_sequence();
    endtask

    // one range narrower, ready falling and rising again in it, without a restart
    task automatic step_narrower(input int range_index, input int limit);
        int drops;
        drops = enable_drops;
        if (range_of(narrow, narrowest) != range_index - 1) begin
            miss($sformatf("narrower step to range %0d asked from range %0d", range_index, range_of(narrow, narrowest)));
        end
        wait_range(range_index, limit);
        if (ready !== 1'b0) begin
            miss($sformatf("ready still high after the narrower step to range %0d", range_index));
        end
        wait_ready(200);
        if (range_of(narrow, narrowest) != range_index) begin
            miss($sformatf("range %0d left before ready rose in it", range_index));
        end
        if (enable_drops != drops) begin
            miss($sformatf("restart during the narrower step to range %0d", range_index));
        end
    endtask

    task automatic keep_range(input int count);
        int range_index;
        range_index = range_of(narrow, narrowest);
        for (int index = 0; index < count; index++) begin
            edges(1);
            if (range_of(narrow, narrowest) != range_index) begin
                miss($sformatf("range %0d left for %0d after %0d of %0d cycles", range_index,
                               range_of(narrow, narrowest), index + 1, count));
                return;
            end
        end
    endtask

    task automatic cooling();
        int drops;
        begin_sequence("cooling");
        fc_sel = 2'd2;
        fit_range = 0;
        en = 1'b1;
        wait_range(0, 200);
        wait_ready(200);
        edges(20);

        // the narrowest range fits again
        drops = enable_drops;
        fit_range = 2;
        step_narrower(1, 100);
        step_narrower(2, 100);
        edges(20);

        // warmer and cooler again, with the second search used up
        edges(1100);
        fit_range = 0;
        wait_range(0, 200);
        wait_ready(200);
        fit_range = 1;
        step_narrower(1, 100);
        keep_range(100);
        fit_range = 2;
        step_narrower(2, 100);
        if (enable_drops != drops) begin
            miss($sformatf("%0d restarts while cooling", enable_drops - drops));
        end

        // room before ready waits for it
        en = 1'b0;
        fit_range = 0;
        edges(12);
        en = 1'b1;
        wait_range(2, 20);
        wait_range(0, 200);
        fit_range = 2;
        while (ready !== 1'b1) begin
            edges(1);
            if (range_of(narrow, narrowest) != 0) begin
                miss("narrower step before ready");
                break;
            end
        end
        step_narrower(1, 100);
        step_narrower(2, 100);
        end_sequence();
    endtask

    task automatic supply_rise();
        int drops;
        begin_sequence("supply_rise");
        fc_sel = 2'd1;
        fit_range = 1;
        en = 1'b1;
        wait_range(1, 200);
        wait_ready(200);
        edges(10);

        // up, down again after the window with no block, and up again
        drops = enable_drops;
        fit_range = 2;
        step_narrower(2, 100);
        keep_range(BOUNCE_WINDOW_CYCLES);
        fit_range = 1;
        wait_range(1, 100);
        wait_ready(200);
        fit_range = 2;
        step_narrower(2, 100);
        keep_range(BOUNCE_WINDOW_CYCLES);

        // short losses of bias-good freeze the room count
        fit_range = 1;
        wait_range(1, 100);
        wait_ready(200);
        fit_range = 2;
        edges(8);
        force_bias = 0;
        edges(2);
        force_bias = -1;
        edges(4);
        force_bias = 0;
        edges(3);
        force_bias = -1;
        step_narrower(2, 100);
        keep_range(BOUNCE_WINDOW_CYCLES);

        // a setting change inside the hold after the step
        fit_range = 1;
        wait_range(1, 100);
        wait_ready(200);
        fit_range = 2;
        wait_range(2, 100);
        edges(1);
        fc_sel = 2'd3;
        wait_ready(200);
        if (enable_drops != drops) begin
            miss($sformatf("%0d restarts with the supply rising", enable_drops - drops));
        end
        keep_range(BOUNCE_WINDOW_CYCLES);

        // room while a setting change holds ready low
        fit_range = 1;
        wait_range(1, 100);
        wait_ready(200);
        fc_sel = 2'd0;
        edges(3);
        fit_range = 2;
        while (ready !== 1'b1) begin
            edges(1);
            if (range_of(narrow, narrowest) != 1) begin
                miss("narrower step inside the settling wait of a change");
                break;
            end
        end
        step_narrower(2, 100);

        // the second search falls due in the narrowest range
        edges(1100);
        if (enable_drops != drops) begin
            miss($sformatf("%0d restarts with the supply rising", enable_drops - drops));
        end
        end_sequence();
    endtask

    // a narrower step that the ceiling undoes
    task automatic bounce();
        int widened_cycle;
        int delay;
        begin_sequence("bounce");
        fc_sel = 2'd3;
        fit_range = 0;
        en = 1'b1;
        wait_range(0, 200);
        wait_ready(200);
        edges(1100);
        wait_range(0, 200);
        wait_ready(200);

        // room although the narrow range does not fit
        force_room_narrow = 1;
        wait_range(1, 100);
        wait_range(0, 100);
        widened_cycle = cycle;
        wait_ready(200);

        // blocked, counting only with bias-good
        edges(1000);
        force_bias = 0;
        edges(2);
        force_bias = -1;
        while (range_of(narrow, narrowest) == 0 && cycle - widened_cycle < BOUNCE_BLOCK_CYCLES + 200) edges(1);
        delay = cycle - widened_cycle;
        if (range_of(narrow, narrowest) == 0) begin
            miss($sformatf("no narrower step within %0d cycles of the bounce", delay));
        end else if (delay < BOUNCE_BLOCK_CYCLES + ROOM_PERSIST_CYCLES + 2) begin
            miss($sformatf("narrower step %0d cycles after the bounce, inside the block", delay));
        end else if (delay > BOUNCE_BLOCK_CYCLES + ROOM_PERSIST_CYCLES + 10) begin
            miss($sformatf("narrower step %0d cycles after the bounce, later than the room count", delay));
        end

        // the retry bounces too, and the block holds the true room off
        wait_range(0, 100);
        force_room_narrow = -1;
        wait_ready(200);
        fit_range = 1;
        keep_range(2000);

        // a restart clears the block
        force_bias = 0;
        edges(6);
        force_bias = -1;
        wait_range(1, 200);
        wait_ready(200);
        fit_range = 2;
        step_narrower(2, 100);
        keep_range(BOUNCE_WINDOW_CYCLES);

        // through the second range
        fit_range = 1;
        wait_range(1, 100);
        wait_ready(200);
        force_room_narrowest = 1;
        wait_range(2, 100);
        wait_range(1, 100);
        wait_ready(200);
        keep_range(300);
        force_room_narrowest = -1;
        en = 1'b0;
        edges(12);
        end_sequence();
    endtask

    // a loop that settles just over the ceiling trip and raises ready before the ceiling has persisted
    task automatic late_ceiling_bounce(input int range_index);
        int narrowed_cycle;
        bit ready_seen;
        settles_over_ceiling = 1'b1;
        settle_delay = 2;
        ceiling_delay = 40;
        if (range_index == 1) force_room_narrow = 1;
        else force_room_narrowest = 1;
        wait_range(range_index, 100);
        narrowed_cycle = cycle;
        ready_seen = 1'b0;
        while (range_of(narrow, narrowest) == range_index && cycle - narrowed_cycle < 2 * BOUNCE_WINDOW_CYCLES) begin
            if (ready === 1'b1) ready_seen = 1'b1;
            edges(1);
        end
        if (range_of(narrow, narrowest) != range_index - 1) begin
            miss($sformatf("no wider step within %0d cycles of the narrower step to range %0d",
                           cycle - narrowed_cycle, range_index));
        end else if (!ready_seen) begin
            miss($sformatf("ready did not rise in range %0d before the wider step", range_index));
        end else if (cycle - narrowed_cycle > BOUNCE_WINDOW_CYCLES) begin
            miss($sformatf("wider step %0d cycles after the narrower one, outside the window", cycle - narrowed_cycle));
        end

        // blocked with the room flag still set
        wait_ready(200);
        keep_range(4096);
        force_room_narrow = -1;
        force_room_narrowest = -1;
        settles_over_ceiling = 1'b0;
        settle_delay = 10;
        ceiling_delay = 3;
    endtask

    task automatic bounce_after_ready();
        begin_sequence("bounce_after_ready");
        fc_sel = 2'd2;
        fit_range = 0;
        en = 1'b1;
        wait_range(0, 200);
        wait_ready(200);
        edges(1100);
        wait_range(0, 200);
        wait_ready(200);
        late_ceiling_bounce(1);

        // the second range, after a restart has cleared the block
        en = 1'b0;
        fit_range = 1;
        edges(12);
        en = 1'b1;
        wait_range(1, 200);
        wait_ready(200);
        edges(1100);
        wait_range(1, 200);
        wait_ready(200);
        late_ceiling_bounce(2);
        en = 1'b0;
        edges(12);
        end_sequence();
    endtask

    // true heating on either side of the end of the window
    task automatic bounce_window();
        int narrowed_cycle;
        int distance;
        int steps_inside;
        int steps_outside;
        bit blocked;
        begin_sequence("bounce_window");
        fc_sel = 2'd1;
        steps_inside = 0;
        steps_outside = 0;

        // the wider step follows the fit by about seven edges, so these leads straddle the end
        for (int lead = BOUNCE_WINDOW_CYCLES - 10; lead <= BOUNCE_WINDOW_CYCLES - 5; lead++) begin
            en = 1'b0;
            fit_range = 0;
            edges(12);
            en = 1'b1;
            wait_range(0, 200);
            wait_ready(200);
            edges(1100);
            wait_range(0, 200);
            wait_ready(200);

            fit_range = 1;
            wait_range(1, 100);
            narrowed_cycle = cycle;
            edges(lead);
            fit_range = 0;
            wait_range(0, 20);
            distance = cycle - narrowed_cycle;
            if (distance <= BOUNCE_WINDOW_CYCLES) steps_inside++;
            else steps_outside++;

            // cooler again
            fit_range = 1;
            wait_ready(200);
            blocked = 1'b1;
            for (int index = 0; index < 100 && blocked; index++) begin
                edges(1);
                blocked = range_of(narrow, narrowest) == 0;
            end
            if (blocked != (distance <= BOUNCE_WINDOW_CYCLES)) begin
                miss($sformatf("wider step %0d cycles after the narrower one %0s", distance,
                               blocked ? "blocked the next narrower step" : "left the next narrower step free"));
            end
        end
        if (steps_inside == 0 || steps_outside == 0) begin
            miss($sformatf("%0d wider steps inside the window and %0d outside", steps_inside, steps_outside));
        end
        en = 1'b0;
        edges(12);
        end_sequence();
    endtask

    task automatic room_chattering();
        begin_sequence("room_chattering");
        fc_sel = 2'd2;
        fit_range = 0;
        en = 1'b1;
        wait_range(0, 200);
        wait_ready(200);
        edges(1100);
        wait_range(0, 200);
        wait_ready(200);

        // never sixteen clocks alone
        for (int burst = 1; burst < ROOM_PERSIST_CYCLES; burst += 7) begin
            repeat (4) begin
                force_room_narrow = 1;
                edges(burst);
                force_room_narrow = 0;
                edges(1);
            end
        end
        force_room_narrow = -1;
        keep_range(4);

        // every clock at another phase
        for (int index = 0; index < 24; index++) begin
            at_fraction(0.05 + 0.04 * index);
            force_room_narrow = index % 2;
        end
        force_room_narrow = -1;
        keep_range(4);

        // ceiling, floor and settled interrupting the count
        force_room_narrow = 1;
        for (int index = 0; index < 3; index++) begin
            edges(12);
            force_ceiling = 1;
            edges(1);
            force_ceiling = -1;
        end
        for (int index = 0; index < 3; index++) begin
            edges(12);
            force_floor = 1;
            edges(1);
            force_floor = -1;
        end
        edges(12);
        force_settled = 0;
        edges(1);
        force_settled = -1;
        edges(6);
        force_ceiling = 1;
        keep_range(40);
        force_ceiling = -1;
        force_room_narrow = -1;
        if (range_of(narrow, narrowest) != 0) miss("narrower step on an interrupted room flag");
        wait_ready(200);

        // the flag of the other range does nothing
        force_room_narrowest = 1;
        keep_range(40);
        force_room_narrowest = -1;

        // chattering with losses of bias-good, on a true room
        fit_range = 1;
        force_room_narrow = 1;
        for (int index = 0; index < 6; index++) begin
            edges(3);
            force_bias = 0;
            edges(1 + index % 3);
            force_bias = -1;
        end
        force_room_narrow = -1;
        wait_range(1, 100);
        wait_ready(200);
        force_room_narrow = 1;
        keep_range(40);
        force_room_narrow = -1;

        // chattering in the narrow range
        fit_range = 2;
        for (int index = 0; index < 20; index++) begin
            at_fraction(0.1 + 0.04 * index);
            force_room_narrowest = (index % 5) != 4;
        end
        force_room_narrowest = -1;
        wait_range(2, 100);
        wait_ready(200);

        // nothing narrower than narrowest
        force_room_narrow = 1;
        force_room_narrowest = 1;
        keep_range(60);
        force_room_narrow = -1;
        force_room_narrowest = -1;
        end_sequence();
    endtask

    // random sequences
    int seed = RANDOM_SEED;

    // the second bit of a skewed setting
    logic late_bit;
    int late_wait;
    event late_write;

    always @(late_write) begin
        #(late_wait);
        fc_sel[1] = late_bit;
    end

    function automatic int pick(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    function automatic int between_edges();
        return 20 + pick(PERIOD - 40);
    endfunction

    task automatic random_sequence(input string name, input int cycles, input bit room_glitches);
        int offset;
        int skew;
        logic [1:0] target;
        begin_sequence(name);
        fc_sel = 2'(pick(4));
        en = 1'b1;
        for (int count = 0; count < cycles; count++) begin
            @(posedge clk);
            plant_offset = between_edges();
            offset = between_edges();
            #(offset);

            // host pins
            if (pick(500) == 0) en = ~en;
            if (en == 1'b0 && pick(30) == 0) en = 1'b1;
            if (pick(3000) == 0) begin
                rst_n = 1'b0;
                repeat (pick(3)) @(posedge clk);
                #(between_edges());
                rst_n = 1'b1;
            end
            if (pick(200) == 0) begin
                target = 2'(pick(4));
                if (pick(2) == 0) begin
                    fc_sel = target;
                end else begin
                    skew = between_edges();
                    if ((offset + skew) % PERIOD < 20 || (offset + skew) % PERIOD > PERIOD - 20) skew += 50;
                    fc_sel[0] = target[0];
                    late_bit = target[1];
                    late_wait = skew;
                    -> late_write;
                end
            end

            // the analog's conditions
            if (pick(800) == 0) fit_range = pick(3);
            if (pick(1500) == 0) floor_index = pick(3);
            if (pick(400) == 0) supply_ok = ~supply_ok;
            if (!supply_ok && pick(8) == 0) supply_ok = 1'b1;
            if (pick(1200) == 0) never_settles = ~never_settles;
            if (never_settles && pick(150) == 0) never_settles = 1'b0;
            settle_delay = 5 + pick(20);

            // flag glitches of one to three clocks
            force_ceiling = (force_ceiling >= 0 && pick(3) != 0) ? force_ceiling : -1;
            force_floor = (force_floor >= 0 && pick(3) != 0) ? force_floor : -1;
            force_settled = (force_settled >= 0 && pick(3) != 0) ? force_settled : -1;
            force_bias = (force_bias >= 0 && pick(2) != 0) ? force_bias : -1;
            if (pick(60) == 0) force_ceiling = pick(2);
            if (pick(80) == 0) force_floor = pick(2);
            if (pick(40) == 0) force_settled = pick(2);
            if (pick(150) == 0) force_bias = 0;
            if (room_glitches) begin
                force_room_narrow = (force_room_narrow >= 0 && pick(3) != 0) ? force_room_narrow : -1;
                force_room_narrowest = (force_room_narrowest >= 0 && pick(3) != 0) ? force_room_narrowest : -1;
                if (pick(70) == 0) force_room_narrow = pick(2);
                if (pick(70) == 0) force_room_narrowest = pick(2);
            end

            // every flag low while the analog is off
            if (analog_en !== 1'b1) begin
                force_ceiling = -1;
                force_floor = -1;
                force_settled = -1;
                force_bias = -1;
                force_room_narrow = -1;
                force_room_narrowest = -1;
            end
        end
        plant_defaults();
        end_sequence();
    endtask

    initial begin
        #(TIME_LIMIT);
        $display("logic bench: time limit reached");
        $fatal(1);
    end

    initial begin
        #100;
        enable_and_disable();
        reset_phases();
        reset_preset();
        setting_changes();
        skewed_settings();
        chattering_flags();
        both_flags();
        late_bias();
        bias_losses();
        slow_ramp();
        ramp_restarts();
        replica_off_settle();
        never_settles_loop();
        short_enable_drops();
        dips_after_steps();
        restarts_midway();
        second_search_rules();
        both_due();
        changes_at_count();
        cooling();
        supply_rise();
        bounce();
        bounce_after_ready();
        bounce_window();
        room_chattering();
        random_sequence("random_first", 2500, 1'b0);
        random_sequence("random_second", 2500, 1'b0);
        random_sequence("random_room", 4000, 1'b1);
        $display("logic bench ran %0d cycles", cycle);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
