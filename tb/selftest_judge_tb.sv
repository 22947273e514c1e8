// ==============================================================================
// selftest_judge_tb.sv  Serial judge against full-width products
// ==============================================================================

`timescale 1ns / 1ps

module selftest_judge_tb;

    localparam real CLOCK_NS = 50.0;
    localparam int  SEED     = 20240611;
    localparam int  RANDOM   = 400;      // random operand sets per band and for the pair
    localparam int  BOUND    = 60;       // clocks allowed for one judgement

    // Floor, windows and pair guard of the sequencer
    `include "selftest_windows.svh"

    // ==========================================================================
    // Judge
    // ==========================================================================
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [11:0] adc_data = '0;
    logic        take = 1'b0;
    logic        restart = 1'b0;
    logic        tone_on = 1'b0;
    logic        output_side = 1'b0;
    logic        window_request = 1'b0;
    logic        pair_request = 1'b0;
    logic [1:0]  band = '0;
    logic        store = 1'b0;
    logic [1:0]  slot = '0;
    logic [11:0] change_in;
    logic [11:0] change_out;
    logic        level_last;
    logic        judged;
    logic        fail;

    selftest_judge dut (
        .clk            (clk),
        .rst_n          (rst_n),
        .adc_data       (adc_data),
        .take           (take),
        .restart        (restart),
        .tone_on        (tone_on),
        .output_side    (output_side),
        .window_request (window_request),
        .pair_request   (pair_request),
        .band           (band),
        .store          (store),
        .slot           (slot),
        .change_in      (change_in),
        .change_out     (change_out),
        .level_last     (level_last),
        .judged         (judged),
        .fail           (fail)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    int average;                            // codes of each pin a level
    initial average = 1 << dut.AVERAGE_LOG2;

    // ==========================================================================
    // Full-width reference
    // ==========================================================================
    function automatic longint lower_of(input int index);
        case (index)
            0:       return LOWER_2G3;
            1:       return LOWER_2G5;
            2:       return LOWER_3G5;
            default: return LOWER_5G8;
        endcase
    endfunction

    function automatic longint upper_of(input int index);
        case (index)
            0:       return UPPER_2G3;
            1:       return UPPER_2G5;
            2:       return UPPER_3G5;
            default: return UPPER_5G8;
        endcase
    endfunction

    function automatic bit window_reference(input int index, input longint din, input longint dout);
        return (dout * WINDOW_SCALE < din * lower_of(index)) || (dout * WINDOW_SCALE > din * upper_of(index));
    endfunction

    function automatic bit pair_reference(input longint a, input longint b, input longint c, input longint d);
        return a * d * PAIR_SCALE < b * c * PAIR_GUARD;
    endfunction

    // ==========================================================================
    // Drivers
    // ==========================================================================
    int seed = SEED;
    int judgements = 0;
    int failures = 0;
    int windows = 0;
    int pairs = 0;
    int window_fails = 0;
    int pair_fails = 0;
    int roundings = 0;

    function automatic int code(input longint value);
        if (value < 0) return 0;
        if (value > 4095) return 4095;
        return int'(value);
    endfunction

    function automatic int random_code;
        return $unsigned($random(seed)) % 4096;
    endfunction

    // Held request until judged, then dropped, as the sequencer does
    task automatic wait_judged(input string what);
        int clocks;
        clocks = 0;
        while (judged !== 1'b1 && clocks < BOUND) begin
            @(negedge clk);
            clocks++;
        end
        if (judged !== 1'b1) begin
            failures++;
            $display("failed %s: no result within %0d clocks", what, BOUND);
        end
    endtask

    // One code, taken as the sequencer takes it at the end of a handshake.
    // level_last must be high on the last output code of a level alone.
    task automatic take_code(input bit side, input bit on, input int value, input bit last_code);
        adc_data    = 12'(value);
        output_side = side;
        tone_on     = on;
        take        = 1'b1;
        if (side && level_last !== last_code) begin
            failures++;
            $display("failed level_last %b on output code %0d of a level", level_last, value);
        end
        @(negedge clk);
        take        = 1'b0;
        adc_data    = 12'(random_code());
    endtask

    // Cleared after the last code of a reading, as the sequencer does while
    // it waits for rf_ack to fall
    task automatic end_reading;
        restart = 1'b1;
        @(negedge clk);
        restart = 1'b0;
    endtask

    // Tone-off and tone-on codes of one change, a fresh random level for
    // each conversion. A change of 0 is made by tone-on codes at or above
    // the tone-off codes half the time, which the judge holds at 0.
    task automatic code_pair(input int change, output int off, output int on);
        if (change == 0 && $random(seed) % 2 == 0) begin
            off = random_code();
            on  = off + $unsigned($random(seed)) % (4096 - off);
        end else begin
            on  = $unsigned($random(seed)) % (4096 - change);
            off = on + change;
        end
    endtask

    // The codes of one reading, both pins in turn, average of each with
    // the tone off and then on
    localparam int MOST = 128;              // largest average the arrays hold
    int off_in  [0:MOST-1];
    int on_in   [0:MOST-1];
    int off_out [0:MOST-1];
    int on_out  [0:MOST-1];

    task automatic read_level;
        for (int index = 0; index < average; index++) begin
            take_code(1'b0, 1'b0, off_in[index], 1'b0);
            take_code(1'b1, 1'b0, off_out[index], index == average - 1);
        end
        for (int index = 0; index < average; index++) begin
            take_code(1'b0, 1'b1, on_in[index], 1'b0);
            take_code(1'b1, 1'b1, on_out[index], index == average - 1);
        end
        end_reading();
    endtask

    // The change that the judge must hold: the difference of the sums over
    // average, rounded to the nearest code and held at 0
    function automatic longint rounded_change(input bit side);
        longint total;
        total = average / 2;
        for (int index = 0; index < average; index++) begin
            total += side ? off_out[index] - on_out[index] : off_in[index] - on_in[index];
        end
        return (total < 0) ? 0 : total / average;
    endfunction

    task automatic make_changes(input int din, input int dout);
        int off;
        int on;
        for (int index = 0; index < average; index++) begin
            code_pair(din, off, on);
            off_in[index] = off;
            on_in[index]  = on;
            code_pair(dout, off, on);
            off_out[index] = off;
            on_out[index]  = on;
        end
        read_level();
        if (change_in !== 12'(din) || change_out !== 12'(dout)) begin
            failures++;
            $display("failed changes %0d %0d, expected %0d %0d", change_in, change_out, din, dout);
        end
    endtask

    // Random codes on both sides, so the sums carry a remainder to round
    task automatic random_changes;
        longint din;
        longint dout;
        int     spread;
        spread = 1 + $unsigned($random(seed)) % 64;
        for (int index = 0; index < average; index++) begin
            on_in[index]   = $unsigned($random(seed)) % (4096 - spread);
            off_in[index]  = on_in[index] + $unsigned($random(seed)) % spread;
            on_out[index]  = random_code();
            off_out[index] = random_code();
        end
        din  = rounded_change(1'b0);
        dout = rounded_change(1'b1);
        read_level();
        roundings++;
        if (change_in !== 12'(din) || change_out !== 12'(dout)) begin
            failures++;
            $display("failed rounded changes %0d %0d, expected %0d %0d", change_in, change_out, din, dout);
        end
    endtask

    task automatic judge_window(input int index, input int din, input int dout);
        bit expected;
        string what;
        expected = window_reference(index, din, dout);
        what = $sformatf("window band %0d din %0d dout %0d", index, din, dout);
        band = 2'(index);
        make_changes(din, dout);
        window_request = 1'b1;
        @(negedge clk);
        wait_judged(what);
        window_request = 1'b0;
        if (fail !== expected) begin
            failures++;
            $display("failed %s: fail %b, reference %b", what, fail, expected);
        end
        windows++;
        window_fails += expected;
        judgements++;
        @(negedge clk);
    endtask

    task automatic store_change(input int index, input int value);
        make_changes(random_code(), value);
        slot  = 2'(index);
        store = 1'b1;
        @(negedge clk);
        store = 1'b0;
    endtask

    // a, d and b are stored in the order of the readings, and c is the last
    // reading's output change, which stays where it was taken
    task automatic judge_pair(input int a, input int b, input int c, input int d);
        bit expected;
        string what;
        expected = pair_reference(a, b, c, d);
        what = $sformatf("pair a %0d b %0d c %0d d %0d", a, b, c, d);
        store_change(0, a);
        store_change(3, d);
        store_change(1, b);
        make_changes(random_code(), c);
        pair_request = 1'b1;
        @(negedge clk);
        wait_judged(what);
        pair_request = 1'b0;
        if (fail !== expected) begin
            failures++;
            $display("failed %s: fail %b, reference %b", what, fail, expected);
        end
        pairs++;
        pair_fails += expected;
        judgements++;
        @(negedge clk);
    endtask

    // ==========================================================================
    // Operands
    // ==========================================================================
    // Corner codes, and for each input change the output changes on both
    // edges of the window and one code either side
    int corners [0:10] = '{0, 1, 2, FLOOR - 1, FLOOR, FLOOR + 1, 2047, 2048, 4093, 4094, 4095};

    task automatic window_edges(input int index, input int din);
        longint lower;
        longint upper;
        lower = (longint'(din) * lower_of(index) + WINDOW_SCALE - 1) / WINDOW_SCALE;
        upper = longint'(din) * upper_of(index) / WINDOW_SCALE;
        for (int step = -1; step <= 1; step++) begin
            judge_window(index, din, code(lower + step));
            judge_window(index, din, code(upper + step));
        end
    endtask

    // The fourth change one code either side of the guard
    task automatic pair_edges(input int a, input int b, input int d);
        longint c;
        if (b == 0) begin
            return;
        end
        c = longint'(a) * d * PAIR_SCALE / (longint'(b) * PAIR_GUARD);
        for (int step = -1; step <= 1; step++) begin
            judge_pair(a, b, code(c + step), d);
        end
    endtask

    initial begin
        repeat (3) @(negedge clk);
        if (average > MOST) begin
            $display("error: the judge averages %0d codes, the testbench holds %0d", average, MOST);
            $finish;
        end
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // Windows
        for (int index = 0; index < 4; index++) begin
            foreach (corners[first]) begin
                foreach (corners[second]) begin
                    judge_window(index, corners[first], corners[second]);
                end
                window_edges(index, corners[first]);
            end
            for (int count = 0; count < RANDOM; count++) begin
                window_edges(index, random_code());
                judge_window(index, random_code(), random_code());
            end
        end

        // Pair
        foreach (corners[a]) begin
            foreach (corners[b]) begin
                judge_pair(corners[a], corners[b], corners[b], corners[a]);
                judge_pair(corners[a], corners[b], corners[a], corners[b]);
                pair_edges(corners[a], corners[b], corners[a]);
            end
        end
        for (int count = 0; count < RANDOM; count++) begin
            pair_edges(random_code(), random_code(), random_code());
            judge_pair(random_code(), random_code(), random_code(), random_code());
        end

        // Sums with a remainder, and changes held at 0
        for (int count = 0; count < RANDOM; count++) begin
            random_changes();
        end

        // Windows and pairs interleaved, so no pass relies on a cleared state
        for (int count = 0; count < RANDOM; count++) begin
            judge_window($unsigned($random(seed)) % 4, random_code(), random_code());
            judge_pair(random_code(), random_code(), random_code(), random_code());
        end

        $display("judgements: %0d windows (%0d failing), %0d pairs (%0d failing), %0d rounded changes",
                 windows, window_fails, pairs, pair_fails, roundings);
        $display("judge_failures = %0d", failures);
        $finish;
    end

endmodule
