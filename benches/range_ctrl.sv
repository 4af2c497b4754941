`timescale 1ns / 1ps

// d_cosim wants one input and one output vector
// the range bench pushes the logic across a range boundary by adding a ceiling or a floor flag
module range_ctrl (
    input  logic [12:0] pins_in,
    output logic [7:0]  pins_out
);

    lofilter_ctrl ctrl (
        .clk           (pins_in[12]),
        .rst_n         (pins_in[11]),
        .en            (pins_in[10]),
        .fc_sel        (pins_in[9:8]),
        .ceiling       (pins_in[7] || pins_in[1]),
        .floor         (pins_in[6] || pins_in[0]),
        .room_narrow   (pins_in[5]),
        .room_narrowest(pins_in[4]),
        .loop_settled  (pins_in[3]),
        .bias_good     (pins_in[2]),
        .fault         (pins_out[7]),
        .ready         (pins_out[6]),
        .analog_en     (pins_out[5]),
        .narrow        (pins_out[4]),
        .narrowest     (pins_out[3]),
        .unit_en       (pins_out[2:0])
    );

endmodule
