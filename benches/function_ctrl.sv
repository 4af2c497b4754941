`timescale 1ns / 1ps

// d_cosim wants one input and one output vector
module function_ctrl (
    input  logic [4:0] pins_in,
    output logic [4:0] pins_out
);

    lofilter_ctrl ctrl (
        .clk      (pins_in[4]),
        .rst_n    (pins_in[3]),
        .en       (pins_in[2]),
        .fc_sel   (pins_in[1:0]),
        .ready    (pins_out[4]),
        .analog_en(pins_out[3]),
        .unit_en  (pins_out[2:0])
    );

endmodule
