`timescale 1ns / 1ps

module lna_ctrl (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdata,
    input  logic       sload,
    output logic [3:0] trim,
    output logic       test_en,
    output logic [1:0] test_sel,
    output logic       lp,
    output logic       sleep,
    output logic [6:0] spare
);

    localparam logic [15:0] RESET_WORD = 16'h0008;

    logic [15:0] shift;
    logic [15:0] word;
    logic        test_en_awake;

    // a frame is sixteen sclk edges with sload low, msb first, then one edge with
    // sload high that copies the frame into the register without shifting.
    // test_en has a flop of its own, loaded already gated by sleep, so that it
    // cannot glitch when a frame changes test_en and sleep together
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift         <= '0;
            word          <= RESET_WORD;
            test_en_awake <= RESET_WORD[4] & ~RESET_WORD[8];
        end else if (sload) begin
            word          <= shift;
            test_en_awake <= shift[4] & ~shift[8];
        end else begin
            shift <= {shift[14:0], sdata};
        end
    end

    assign trim     = word[3:0];
    assign test_en  = test_en_awake;
    assign test_sel = word[6:5];
    assign lp       = word[7];
    assign sleep    = word[8];
    assign spare    = word[15:9];

endmodule
