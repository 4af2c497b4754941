`timescale 1ns / 1ps

module lofilter_ctrl #(
    parameter int START_CYCLES = 64,
    parameter int CHANGE_CYCLES = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] fc_sel,
    output logic       ready,
    output logic       analog_en,
    output logic [3:1] unit_en
);

    localparam int COUNT_BITS = $clog2(START_CYCLES + 1);

    logic [1:0] en_sync;
    logic [1:0] sel_meta;
    logic [1:0] sel_sync;
    logic [1:0] sel_last;
    logic [1:0] code;
    logic [COUNT_BITS-1:0] wait_count;
    logic       settled;

    // synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync  <= '0;
            sel_meta <= '0;
            sel_sync <= '0;
        end else begin
            en_sync  <= {en_sync[0], en};
            sel_meta <= fc_sel;
            sel_sync <= sel_meta;
        end
    end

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

    // settling wait
    // a setting change only ever lengthens the wait, so ready needs START_CYCLES since enable and
    // CHANGE_CYCLES since the last change, whichever ends later
    logic change;
    assign change = (sel_sync == sel_last) && (sel_sync != code);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wait_count <= COUNT_BITS'(START_CYCLES);
        end else if (!en_sync[1]) begin
            wait_count <= COUNT_BITS'(START_CYCLES);
        end else if (change && wait_count < COUNT_BITS'(CHANGE_CYCLES)) begin
            wait_count <= COUNT_BITS'(CHANGE_CYCLES);
        end else if (wait_count != '0) begin
            wait_count <= wait_count - 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) settled <= 1'b0;
        else        settled <= en_sync[1] && wait_count == '0 && !change;
    end

    // outputs
    assign analog_en  = en_sync[1];
    assign unit_en[1] = en_sync[1] && code >= 2'd1;
    assign unit_en[2] = en_sync[1] && code >= 2'd2;
    assign unit_en[3] = en_sync[1] && code == 2'd3;

    // the raw pin clears ready at once, ahead of the synchroniser
    assign ready = settled && en;

endmodule
