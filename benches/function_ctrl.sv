`timescale 1ns / 1ps

// d_cosim wants one input and one output vector
module function_ctrl (
    input  logic [10:0] pins_in,
    output logic [7:0]  pins_out
);

    lofilter_ctrl ctrl (
        .clk           (pins_in[10]),
        .rst_n         (pins_in[9]),
        .en            (pins_in[8]),
        .fc_sel        (pins_in[7:6]),
        .ceiling       (pins_in[5]),
        .floor         (pins_in[4]),
        .room_narrow   (pins_in[3]),
        .room_narrowest(pins_in[2]),
        .loop_settled  (pins_in[1]),
        .bias_good     (pins_in[0]),
        .fault         (pins_out[7]),
        .ready         (pins_out[6]),
        .analog_en     (pins_out[5]),
        .narrow        (pins_out[4]),
        .narrowest     (pins_out[3]),
        .unit_en       (pins_out[2:0])
    );

endmodule
