`timescale 1ns / 1ps

// d_cosim maps the first node of each vector to its msb; the spare bits stay in Icarus
module lna_ctrl_cosim (
    input  logic [3:0] pins,
    output logic [8:0] word
);

    lna_ctrl ctrl (
        .rst_n   (pins[3]),
        .sclk    (pins[2]),
        .sdata   (pins[1]),
        .sload   (pins[0]),
        .trim    (word[3:0]),
        .test_en (word[4]),
        .test_sel(word[6:5]),
        .lp      (word[7]),
        .sleep   (word[8]),
        .spare   ()
    );

endmodule
