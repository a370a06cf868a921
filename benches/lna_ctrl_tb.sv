`timescale 1ns / 1ps

module lna_ctrl_tb;

    // 20 MHz sclk, inputs valid only from SETUP before to HOLD after each rising edge
    localparam real PERIOD = 50.0;
    localparam real SETUP = 10.0;
    localparam real HOLD = 8.0;
    localparam real SETTLE = 2.0;
    localparam int FRAMES = 2000;
    localparam int WIDTH = 16;
    localparam logic [15:0] RESET_WORD = 16'h0008;

    logic rst_n = 1'bx;
    logic sclk = 1'b0;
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

    integer seed = 20240;
    int frame = 0;
    int checks = 0;
    int failures = 0;
    int sleep_frames = 0;

    // reference model: the bits received since the last reset, and the last word loaded
    bit received[$];
    logic [15:0] expected = 'x;

    logic [15:0] word_list[] = '{16'hffff, 16'h0000, 16'hfe00, 16'h0100, 16'h0080, 16'h0060, 16'h0010,
                                  16'h000f, 16'h5555, 16'haaaa, 16'h0008};

    // test_en set, then sleep set and cleared with test_en still written high
    logic [15:0] sleep_list[] = '{16'h0018, 16'h0118, 16'h0018, 16'h0110, 16'h0108, 16'h0018, 16'h0190,
                                   16'h0090, 16'h0008};

    // outputs may move only just after a load edge or the fall of rst_n
    logic moving = 1'b0;

    always @(trim or test_en or test_sel or lp or sleep or spare) begin
        checks++;
        if (!moving) begin
            failures++;
            $display("FAIL %0t frame %0d outputs moved to %b %b %b %b %b %b away from a load or reset", $realtime,
                     frame, spare, sleep, lp, test_sel, test_en, trim);
        end
    end

    function automatic logic [15:0] last_word();
        logic [15:0] word = '0;
        for (int position = 0; position < WIDTH; position++)
            if (position < received.size())
                word[position] = received[received.size() - 1 - position];
        return word;
    endfunction

    function automatic int below(int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    task automatic compare(string field, logic [6:0] actual, logic [6:0] wanted, int width, string where);
        logic [6:0] mask = (7'b1 << width) - 1;
        checks++;
        if ((actual & mask) !== (wanted & mask)) begin
            failures++;
            $display("FAIL %0t frame %0d %s: %s is %b, expected %b", $realtime, frame, where, field,
                     actual & mask, wanted & mask);
        end
    endtask

    // field by field against the register map; test_en is driven low while sleep is set
    task automatic check(string where);
        compare("trim", {3'b0, trim}, {3'b0, expected[3:0]}, 4, where);
        compare("test_en", {6'b0, test_en}, {6'b0, expected[4] & ~expected[8]}, 1, where);
        compare("test_sel", {5'b0, test_sel}, {5'b0, expected[6:5]}, 2, where);
        compare("lp", {6'b0, lp}, {6'b0, expected[7]}, 1, where);
        compare("sleep", {6'b0, sleep}, {6'b0, expected[8]}, 1, where);
        compare("spare", spare, expected[15:9], 7, where);
    endtask

    // one sclk period, starting and ending with sclk low and the inputs unknown
    task automatic cycle(logic data, logic load, string where);
        #(PERIOD / 2 - SETUP);
        sdata = data;
        sload = load;
        #SETUP;
        moving = load === 1'b1 && rst_n === 1'b1;
        sclk = 1'b1;
        if (rst_n === 1'b1) begin
            if (load) expected = last_word();
            else received.push_back(data);
            if (received.size() > 2 * WIDTH) void'(received.pop_front());
        end
        #SETTLE;
        moving = 1'b0;
        check(where);
        #(HOLD - SETTLE);
        sdata = 1'bx;
        sload = 1'bx;
        #(PERIOD / 2 - HOLD);
        sclk = 1'b0;
    endtask

    task automatic idle(int periods);
        #(PERIOD * periods);
        check("idle");
    endtask

    task automatic shift_bits(logic [63:0] bits, int count, string where);
        for (int index = count - 1; index >= 0; index--)
            cycle(bits[index], 1'b0, where);
    endtask

    task automatic load(string where);
        cycle(below(2), 1'b1, where);
    endtask

    // rst_n falls and rises in the low phase, clear of every sclk edge
    task automatic reset_pulse(int periods);
        #(PERIOD / 4);
        moving = 1'b1;
        rst_n = 1'b0;
        received.delete();
        expected = RESET_WORD;
        #SETTLE;
        moving = 1'b0;
        check("reset asserted");
        #(PERIOD / 4 - SETTLE);
        repeat (periods) cycle(1'bx, 1'bx, "in reset");
        #(PERIOD / 4);
        rst_n = 1'b1;
        #SETTLE;
        check("reset released");
        #(PERIOD / 4 - SETTLE);
    endtask

    task automatic full_frame(logic [15:0] word, string where);
        shift_bits(word, WIDTH, where);
        load(where);
        checks++;
        if (expected !== word) begin
            failures++;
            $display("FAIL %0t frame %0d reference model: %h loaded, %h sent", $realtime, frame, expected, word);
        end
    endtask

    initial begin
        logic [15:0] word;
        int count;
        int stop;

        $timeformat(-9, 1, " ns", 0);

        // power-up with every input unknown
        #(PERIOD / 4);
        reset_pulse(2);
        sdata = 1'b0;
        sload = 1'b0;
        idle(1);

        // every field set and cleared
        foreach (word_list[index]) begin
            frame++;
            full_frame(word_list[index], "directed");
        end

        // the sleep gating of test_en, with the outputs checked after each load
        foreach (sleep_list[index]) begin
            frame++;
            word = sleep_list[index];
            full_frame(word, "sleep");
            if (word[8] && word[4]) sleep_frames++;
        end

        while (frame < FRAMES) begin
            frame++;
            word = $random(seed);
            case (below(10))
                0: begin
                    count = below(WIDTH);
                    shift_bits($random(seed), count, "short frame");
                    load("short frame");
                end
                1: begin
                    count = WIDTH + 1 + below(24);
                    shift_bits({$random(seed), $random(seed)}, count, "long frame");
                    load("long frame");
                end
                2: begin
                    full_frame(word, "frame");
                    repeat (1 + below(3)) load("load again");
                end
                3: begin
                    stop = below(WIDTH + 1);
                    shift_bits(word >> (WIDTH - stop), stop, "frame before reset");
                    reset_pulse(below(3));
                    if (below(2)) begin
                        shift_bits(word, WIDTH - stop, "frame after reset");
                        load("frame after reset");
                    end
                end
                4: begin
                    // sleep set over a word with test_en high, then cleared by the next frame
                    word[4] = 1'b1;
                    word[8] = 1'b1;
                    full_frame(word, "sleep set");
                    sleep_frames++;
                    frame++;
                    word[8] = 1'b0;
                    full_frame(word, "sleep cleared");
                end
                default: full_frame(word, "frame");
            endcase
            if (below(5) == 0) idle(1 + below(4));
        end

        $display("summary frames=%0d sleep_frames=%0d checks=%0d failures=%0d", frame, sleep_frames, checks, failures);
        $finish;
    end

endmodule
