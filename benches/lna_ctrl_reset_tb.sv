`timescale 1ns / 1ps

module lna_ctrl_reset_tb;

    localparam real PERIOD = 50.0;
    localparam logic [15:0] RESET_WORD = 16'h0008;

    logic rst_n = 1'bx;
    logic sclk = 1'bx;
    logic sdata = 1'bx;
    logic sload = 1'bx;
    logic [3:0] trim;
    logic test_en;
    logic [1:0] test_sel;
    logic lp;
    logic sleep;
    logic [6:0] spare;

    lna_ctrl dut (
        .rst_n(rst_n),
        .sclk(sclk),
        .sdata(sdata),
        .sload(sload),
        .trim(trim),
        .test_en(test_en),
        .test_sel(test_sel),
        .lp(lp),
        .sleep(sleep),
        .spare(spare)
    );

    integer seed = 1871;
    int checks = 0;
    int unknown = 0;
    int failures = 0;

    // every output bit, in register map order, against the word loaded; test_en is low while sleep is set
    task automatic check(logic [15:0] word, string where);
        logic [15:0] actual = {spare, sleep, lp, test_sel, test_en, trim};
        logic [15:0] wanted = word & ~(word[8] << 4);
        string names[16] = '{"trim[0]", "trim[1]", "trim[2]", "trim[3]", "test_en", "test_sel[0]", "test_sel[1]",
                             "lp", "sleep", "spare[0]", "spare[1]", "spare[2]", "spare[3]", "spare[4]", "spare[5]",
                             "spare[6]"};
        checks++;
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            if (actual[bit_index] !== 1'b0 && actual[bit_index] !== 1'b1) begin
                unknown++;
                $display("UNKNOWN %0t %s: %s is %b", $realtime, where, names[bit_index], actual[bit_index]);
            end else if (actual[bit_index] !== wanted[bit_index]) begin
                failures++;
                $display("FAIL %0t %s: %s is %b, expected %b", $realtime, where, names[bit_index],
                         actual[bit_index], wanted[bit_index]);
            end
        end
    endtask

    // sclk keeps running in reset, with sdata and sload unknown or toggling at random
    task automatic clock_in_reset(int periods, string where);
        repeat (periods) begin
            sdata = $random(seed) % 3 == 0 ? 1'bx : $random(seed);
            sload = $random(seed) % 3 == 0 ? 1'bx : $random(seed);
            #(PERIOD / 2) sclk = 1'b1;
            #2 check(RESET_WORD, where);
            #(PERIOD / 2 - 2) sclk = 1'b0;
        end
    endtask

    task automatic edge_with(logic data, logic load);
        sdata = data;
        sload = load;
        #(PERIOD / 2) sclk = 1'b1;
        #(PERIOD / 2) sclk = 1'b0;
    endtask

    task automatic send(logic [15:0] word, int bits);
        for (int index = 15; index > 15 - bits; index--)
            edge_with(word[index], 1'b0);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up: every input unknown, then rst_n falls with sclk still unknown
        #10 rst_n = 1'b0;
        #2 check(RESET_WORD, "power-up reset, sclk unknown");
        #20 sclk = 1'b0;
        clock_in_reset(4, "power-up reset, sclk running");

        // release with sdata and sload still unknown and no sclk edge
        #(PERIOD / 4) rst_n = 1'b1;
        #(PERIOD / 4) check(RESET_WORD, "released, inputs unknown");
        #PERIOD check(RESET_WORD, "released, idle");

        // a load with no bits shows the cleared shift register
        edge_with(1'b1, 1'b1);
        check(16'h0000, "bare load after power-up");

        // every bit away from its reset value, then reset in the middle of a frame
        send(~RESET_WORD, 16);
        edge_with(1'b0, 1'b1);
        check(~RESET_WORD, "word loaded");
        send(16'hffff, 3);
        #(PERIOD / 4) rst_n = 1'b0;
        #2 check(RESET_WORD, "reset mid-frame");
        clock_in_reset(3, "reset mid-frame, sclk running");

        // a whole frame and its load while reset is held
        send(16'hffff, 16);
        edge_with(1'b1, 1'b1);
        check(RESET_WORD, "frame sent in reset");
        sdata = 1'bx;
        sload = 1'bx;
        #(PERIOD / 4) rst_n = 1'b1;
        #(PERIOD / 4) check(RESET_WORD, "released after mid-frame reset");
        edge_with(1'b0, 1'b1);
        check(16'h0000, "bare load after mid-frame reset");

        // reset pulse while sclk is high
        send(~RESET_WORD, 16);
        edge_with(1'b0, 1'b1);
        sdata = 1'bx;
        sload = 1'bx;
        #(PERIOD / 2) sclk = 1'b1;
        #(PERIOD / 8) rst_n = 1'b0;
        #2 check(RESET_WORD, "reset with sclk high");
        #(PERIOD / 8) rst_n = 1'b1;
        #2 check(RESET_WORD, "released with sclk high");
        #(PERIOD / 4) sclk = 1'b0;
        #PERIOD check(RESET_WORD, "released, idle");

        $display("summary checks=%0d unknown=%0d failures=%0d", checks, unknown, failures);
        $finish;
    end

endmodule
