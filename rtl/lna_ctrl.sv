`timescale 1ns / 1ps

module lna_ctrl (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdata,
    input  logic       sload,
    output logic [3:0] trim,
    output logic       test_en,
    output logic [1:0] test_sel,
    output logic       spare
);

    localparam logic [7:0] RESET_WORD = 8'b0000_1000;

    logic [7:0] shift;
    logic [7:0] word;

    // a frame is eight sclk edges with sload low, msb first, then one edge with
    // sload high that copies the frame into the register without shifting
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift <= '0;
            word  <= RESET_WORD;
        end else if (sload) begin
            word <= shift;
        end else begin
            shift <= {shift[6:0], sdata};
        end
    end

    assign trim     = word[3:0];
    assign test_en  = word[4];
    assign test_sel = word[6:5];
    assign spare    = word[7];

endmodule
