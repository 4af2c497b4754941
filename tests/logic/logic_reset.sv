`timescale 1ns / 1ps

module logic_reset;

    localparam int PERIOD = 1000;
    localparam int HALF = PERIOD / 2;
    localparam int TRIALS = 6;
    localparam int RUN_CYCLES = 160;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic en = 1'bx;
    logic [1:0] fc_sel = 2'bxx;
    logic ceiling = 1'bx, floor = 1'bx, room_narrow = 1'bx, room_narrowest = 1'bx;
    logic loop_settled = 1'bx, bias_good = 1'bx;

    logic ready, analog_en, narrow, narrowest, fault;
    logic [3:1] unit_en;

    lofilter_ctrl dut (.*);

    // inputs after reset: en, fc_sel, ceiling, floor, room_narrow, room_narrowest, loop_settled, bias_good
    logic [8:0] known[TRIALS] = '{9'b0_00_00_00_00, 9'b1_11_11_11_11, 9'b1_10_00_11_11, 9'b1_01_10_01_01,
                                  9'b0_11_11_11_11, 9'b1_11_01_10_11};
    real release_fraction[TRIALS] = '{0.1, 0.3, 0.5, 0.7, 0.9, 0.45};

    int unknown_outputs = 0;
    int trial_unknown = 0;
    int samples = 0;
    bit counting = 1'b0;
    bit clock_running = 1'b0;

    function automatic int unknown_bits();
        logic [7:0] outputs;
        int count;
        outputs = {ready, analog_en, unit_en, narrow, narrowest, fault};
        count = 0;
        for (int index = 0; index < 8; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) count++;
        return count;
    endfunction

    task automatic sample();
        int found;
        found = unknown_bits();
        samples++;
        unknown_outputs += found;
        trial_unknown += found;
    endtask

    always @(posedge clk or negedge clk) if (counting) sample();

    always begin
        wait (clock_running);
        clk = 1'b0;
        while (clock_running) begin
            #HALF clk = 1'b1;
            #HALF clk = 1'b0;
        end
    end

    task automatic unknown_inputs();
        en = 1'bx;
        fc_sel = 2'bxx;
        ceiling = 1'bx;
        floor = 1'bx;
        room_narrow = 1'bx;
        room_narrowest = 1'bx;
        loop_settled = 1'bx;
        bias_good = 1'bx;
    endtask

    initial begin
        for (int trial = 0; trial < TRIALS; trial++) begin
            trial_unknown = 0;

            // everything unknown, the clock too
            counting = 1'b0;
            clock_running = 1'b0;
            #(PERIOD + 200);
            clk = 1'bx;
            rst_n = 1'bx;
            unknown_inputs();
            #(1300);

            // reset held while the clock is unknown
            rst_n = 1'b0;
            counting = 1'b1;
            repeat (10) begin
                #(250);
                sample();
            end

            // then with the clock running and the inputs unknown
            clock_running = 1'b1;
            repeat (4) @(posedge clk);
            #(300);

            // inputs known, reset still held
            {en, fc_sel, ceiling, floor, room_narrow, room_narrowest, loop_settled, bias_good} = known[trial];
            repeat (2) @(posedge clk);
            #(release_fraction[trial] * PERIOD);
            rst_n = 1'b1;
            repeat (RUN_CYCLES) @(posedge clk);
            #(300);

            $display("reset trial %0d: inputs %b, released at %.2f of the period, %0d unknown output bits",
                     trial, known[trial], release_fraction[trial], trial_unknown);
        end
        counting = 1'b0;
        clock_running = 1'b0;
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
