`timescale 1ns / 1ps

// d_cosim maps the first node of each vector to its msb
module lna_ctrl_cosim (
    input  logic [3:0] pins,
    output logic [7:0] word
);

    lna_ctrl ctrl (
        .rst_n   (pins[3]),
        .sclk    (pins[2]),
        .sdata   (pins[1]),
        .sload   (pins[0]),
        .trim    (word[3:0]),
        .test_en (word[4]),
        .test_sel(word[6:5]),
        .spare   (word[7])
    );

endmodule
