// ==============================================================================
// selftest_tb.sv  Self-checking testbench of selftest_seq
// ==============================================================================

`timescale 1ns / 1ps

module selftest_tb;

    // ==========================================================================
    // Constants
    // ==========================================================================
    localparam real SETTLE_NS = 400.0;   // least wait before a code, from the detector start and settling
    localparam real CASE_NS   = 45.0e6;  // bound on one sequence, above 6 x 2 x RF_WAIT

    // Floor, windows and pair guard of the sequencer
    `include "selftest_windows.svh"

    // ==========================================================================
    // Sequencer
    // ==========================================================================
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [2:0]  reg_en = 3'b000;
    logic        reg_test = 1'b0;
    logic [11:0] adc_data = 'x;
    logic        adc_valid = 1'b0;
    logic        rf_ack = 1'b0;
    logic [2:0]  en;
    logic        test;
    logic        adc_sel;
    logic        adc_req;
    logic        rf_req;
    logic [1:0]  band;
    logic        busy;
    logic        done;
    logic        pass;
    logic [3:0]  band_fail;
    logic        timeout;

    // Default parameters throughout
    int average;                            // codes of each pin a level
    initial average = 1 << dut.AVERAGE_LOG2;

    selftest_seq dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .reg_en    (reg_en),
        .reg_test  (reg_test),
        .adc_data  (adc_data),
        .adc_valid (adc_valid),
        .rf_ack    (rf_ack),
        .en        (en),
        .test      (test),
        .adc_sel   (adc_sel),
        .adc_req   (adc_req),
        .rf_req    (rf_req),
        .band      (band),
        .busy      (busy),
        .done      (done),
        .pass      (pass),
        .band_fail (band_fail),
        .timeout   (timeout)
    );

    // Dead parts, set by the cases
    bit ibias_open;
    bit test_dead;

    wire biased = (test === 1'b1) && !test_dead && !ibias_open;

    // Steps, case levels, detectors and ADC
    `include "selftest_models.svh"

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // ==========================================================================
    // Case settings
    // ==========================================================================
    string      run_name;
    int         run_kind;
    logic [3:0] run_expect;                 // band_fail of the reference judgement
    logic [3:0] run_wrong;                  // bands read in a wrong state, or a limit part's band
    bit         tone_missing;
    int         adc_delay;                  // cycles from adc_req to adc_valid
    int         adc_hold;                   // cycles adc_valid stays high after adc_req falls
    int         adc_stuck_from;             // conversion from which adc_valid never falls
    int         adc_missing;                // conversion left unanswered
    real        ack_delay [0:3];            // rf_ack rise after rf_req per tone, ns, negative for never
    real        release_ns;                 // rf_ack fall after rf_req falls
    int         ack_stuck_request;          // rf_req whose rf_ack never falls
    bit         watch = 1'b0;               // monitors on, and held handshakes kept
    bit         clean = 1'b0;               // no timeout expected

    task automatic set_case(input string name, input int kind, input real supply, input logic [3:0] expect_fail,
                            input logic [3:0] wrong, input int off_in, input int off_out);
        run_name     = name;
        run_kind     = kind;
        vdd          = supply;
        run_expect   = expect_fail;
        run_wrong    = wrong;
        off_level[0] = code_level(off_in);
        off_level[1] = code_level(off_out);
        model_epoch++;
    endtask

    task automatic set_reading(input int step, input logic [2:0] state, input int tone,
                               input int on_in, input int on_out);
        check(state === step_state[step] && tone == step_tone[step],
              $sformatf("cases: reading %0d of %s in state %b at tone %0d", step, run_name, state, tone));
        on_level[step][0] = code_level(on_in);
        on_level[step][1] = code_level(on_out);
        model_epoch++;
    endtask

    // ADC codes of the transistor runs and of the window edges
    `include "selftest_cases.svh"

    // Changes in codes from 3000 at 1.2 V, for the cases built by hand
    int din  [0:STEPS-1];
    int dout [0:STEPS-1];

    task automatic set_codes;
        set_case("codes", EDGE, 1.2, 4'b0000, 4'b0000, 3000, 3000);
        for (int step = 0; step < STEPS; step++) begin
            on_level[step][0] = code_level(3000 - din[step]);
            on_level[step][1] = code_level(3000 - dout[step]);
        end
        model_epoch++;
    endtask

    // Output change at the geometric middle of a band's window, and one code
    // under its upper edge
    function automatic int middle_change(input int tone, input int change_in);
        real lower;
        real upper;
        case (tone)
            0:       begin lower = LOWER_2G3; upper = UPPER_2G3; end
            1:       begin lower = LOWER_2G5; upper = UPPER_2G5; end
            2:       begin lower = LOWER_3G5; upper = UPPER_3G5; end
            default: begin lower = LOWER_5G8; upper = UPPER_5G8; end
        endcase
        return $rtoi(change_in * $sqrt(lower * upper) / WINDOW_SCALE + 0.5);
    endfunction

    function automatic int top_change(input int tone, input int change_in);
        int upper;
        case (tone)
            0:       upper = UPPER_2G3;
            1:       upper = UPPER_2G5;
            2:       upper = UPPER_3G5;
            default: upper = UPPER_5G8;
        endcase
        return change_in * upper / WINDOW_SCALE - 1;
    endfunction

    // Own bands at the middle of their windows, and cross readings of 200
    // codes in and FLOOR out. The pair check then reads dout[0] dout[1] over
    // FLOOR squared, about 19 dB with 60 codes in each own reading.
    task automatic set_middle(input int in_2g3, input int in_2g5, input int in_3g5, input int in_5g8);
        din = '{in_2g3, in_2g5, in_3g5, in_5g8, 200, 200};
        for (int step = 0; step < 4; step++) begin
            dout[step] = middle_change(step, din[step]);
        end
        dout[4] = FLOOR;
        dout[5] = FLOOR;
    endtask

    task automatic set_defaults;
        load_case(0);
        ibias_open        = 1'b0;
        test_dead         = 1'b0;
        tone_missing      = 1'b0;
        adc_delay         = 6;
        adc_hold          = 0;
        adc_stuck_from    = -1;
        adc_missing       = -1;
        ack_delay[0]      = 2513.7;
        ack_delay[1]      = 1731.2;
        ack_delay[2]      = 3107.9;
        ack_delay[3]      = 922.4;
        release_ns        = 701.3;
        ack_stuck_request = -1;
        model_epoch++;
    endtask

    // ==========================================================================
    // Tone on an unlisted state
    // ==========================================================================
    bit unlisted = 1'b0;

    always @(tone_on or tone_band or en) begin
        if (tone_on && step_of(en, tone_band) < 0 && watch) begin
            unlisted = 1'b1;
        end
    end

    // ==========================================================================
    // ADC
    // ==========================================================================
    // 12 bits over 0 to VDD. The DET level is sampled as adc_req rises.
    int conversions = 0;

    always begin : adc_model
        int  index;
        int  code;
        int  cycle;
        wait (adc_req === 1'b1);
        index = conversions;
        conversions++;
        code = adc_code(det_voltage((adc_sel === 1'b1) ? 1 : 0));
        if (index == adc_missing) begin
            wait (adc_req !== 1'b1);
        end else begin
            cycle = 0;
            while (cycle < adc_delay && adc_req === 1'b1) begin
                @(posedge clk);
                cycle++;
            end
            if (adc_req === 1'b1) begin
                #1;
                adc_data  = code[11:0];
                adc_valid = 1'b1;
                wait (adc_req !== 1'b1);
                if (adc_stuck_from >= 0 && index >= adc_stuck_from) begin
                    wait (watch == 1'b0);
                end
                repeat (adc_hold) @(posedge clk);
                @(posedge clk);
                #1;
                adc_valid = 1'b0;
                adc_data  = 'x;
            end
        end
    end

    // ==========================================================================
    // Tester
    // ==========================================================================
    // The tester reads band as rf_req rises, switches its source and then
    // raises rf_ack. It gives up a request that falls before it answers.
    int tester_band;
    int tester_request;
    int requests_seen;

    always begin : tester_model
        wait (rf_req === 1'b1);
        tester_band    = band;
        tester_request = requests_seen;
        requests_seen++;
        if (ack_delay[tester_band] < 0.0) begin
            wait (rf_req !== 1'b1);
        end else begin
            fork
                #(ack_delay[tester_band]);
                wait (rf_req !== 1'b1);
            join_any
            disable fork;
            if (rf_req === 1'b1) begin
                tone_band = tester_band;
                tone_on   = !tone_missing;
                rf_ack    = 1'b1;
                wait (rf_req !== 1'b1);
                if (tester_request == ack_stuck_request) begin
                    wait (watch == 1'b0);
                end
                #(release_ns);
                tone_on = 1'b0;
                rf_ack  = 1'b0;
            end
        end
    end

    task automatic reset_models;
        disable adc_model;
        disable tester_model;
        #1;
        adc_valid = 1'b0;
        adc_data  = 'x;
        tone_on   = 1'b0;
        rf_ack    = 1'b0;
    endtask

    // ==========================================================================
    // Checks
    // ==========================================================================
    // Each case ends with these checks, each counted once:
    //   finished     done within CASE_NS of start, busy low, rf_req and adc_req low
    //   cleared      done, pass, band_fail and timeout cleared by start
    //   result       band_fail, pass and timeout as the case expects
    //   held         done and pass held for 20 cycles after done
    //   done_once    one rise of done in the sequence
    //   requests     rf_req rises and unanswered adc_req as the case expects
    //   band_order   tone on band and state on EN of each step at the
    //                successive rises of rf_req
    //   band_early   band set at least one edge before rf_req rises
    //   band_held    band steady while rf_req or rf_ack is high
    //   ack_low      rf_ack low whenever rf_req rises
    //   ownership    EN and TEST set for a step's state and tone while busy,
    //                else reg_en and reg_test of the previous edge
    //   adc_phase    adc_req rises only with adc_valid low
    //   adc_select   adc_sel steady while adc_req or adc_valid is high
    //   settling     SETTLE_NS from the last change of EN, TEST or the tone to
    //                each adc_req rise
    //   read_order   input and output codes in turn, AVERAGE of each with
    //                the tone off and then on (cases with no timeout)
    //   readings     the tone only on a state and tone the case lists
    //                (cases with no timeout)
    string failed [$];
    int    failures = 0;
    int    checks = 0;
    string case_name = "reset";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            failed.push_back($sformatf("%s: %s", case_name, what));
            $display("FAIL %s: %s at %0.1f ns", case_name, what, $realtime);
        end
    endtask

    // ==========================================================================
    // Monitors
    // ==========================================================================
    int      rf_requests;
    int      adc_requests;
    int      adc_aborts;
    int      done_rises;
    bit      bad_order;
    bit      bad_early;
    bit      bad_held;
    bit      bad_ack;
    bit      bad_owner;
    bit      bad_phase;
    bit      bad_select;
    bit      bad_settle;
    bit      bad_reads;
    realtime band_change = 0.0;
    realtime analog_change = 0.0;
    logic [2:0] sampled_en;
    logic       sampled_test;
    logic       sampled_reset;

    task automatic clear_monitors;
        conversions  = 0;
        rf_requests  = 0;
        requests_seen = 0;
        adc_requests = 0;
        adc_aborts   = 0;
        done_rises   = 0;
        bad_order    = 1'b0;
        bad_early    = 1'b0;
        bad_held     = 1'b0;
        bad_ack      = 1'b0;
        bad_owner    = 1'b0;
        bad_phase    = 1'b0;
        bad_select   = 1'b0;
        bad_settle   = 1'b0;
        bad_reads    = 1'b0;
        unlisted     = 1'b0;
    endtask

    always @(band) begin
        band_change = $realtime;
        if (watch && (rf_req === 1'b1 || rf_ack === 1'b1)) begin
            bad_held = 1'b1;
        end
    end

    always @(en or test or tone_on) begin
        analog_change = $realtime;
    end

    always @(posedge rf_req) begin
        if (watch) begin
            if (rf_requests >= STEPS || band !== 2'(step_tone[rf_requests])
                || en !== step_state[rf_requests]) bad_order = 1'b1;
            if (band_change >= $realtime) bad_early = 1'b1;
            if (rf_ack !== 1'b0) bad_ack = 1'b1;
            rf_requests++;
        end
    end

    always @(posedge adc_req) begin
        if (watch) begin
            if (adc_valid !== 1'b0) bad_phase = 1'b1;
            if ($realtime - analog_change < SETTLE_NS) bad_settle = 1'b1;
            if (clean && (adc_sel !== adc_requests[0] || rf_ack !== adc_requests[dut.AVERAGE_LOG2 + 1])) begin
                bad_reads = 1'b1;
            end
            adc_requests++;
        end
    end

    always @(negedge adc_req) begin
        if (watch && adc_valid !== 1'b1) adc_aborts++;
    end

    always @(adc_sel) begin
        if (watch && (adc_req === 1'b1 || adc_valid === 1'b1)) bad_select = 1'b1;
    end

    always @(posedge done) begin
        if (watch) done_rises++;
    end

    always @(posedge clk) begin
        sampled_en    = reg_en;
        sampled_test  = reg_test;
        sampled_reset = !rst_n;
    end

    always @(negedge clk) begin
        if (watch && rst_n === 1'b1 && !sampled_reset) begin
            if (busy === 1'b1) begin
                if (step_of(en, band) < 0 || test !== 1'b1) bad_owner = 1'b1;
            end else if (en !== sampled_en || test !== sampled_test) begin
                bad_owner = 1'b1;
            end
        end
    end

    // ==========================================================================
    // Sequence runner
    // ==========================================================================
    task automatic pulse_start;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    realtime case_start;

    task automatic begin_case(input string name);
        case_name  = name;
        case_start = $realtime;
        clear_monitors();
        watch = 1'b1;
        pulse_start();
        check(busy === 1'b1 && done === 1'b0 && pass === 1'b0 && band_fail === 4'b0000 && timeout === 1'b0,
              "cleared: done, pass, band_fail and timeout cleared by start");
    endtask

    task automatic end_case(input logic [3:0] expect_fail, input logic expect_timeout,
                            input int expect_rf, input int expect_aborts);
        realtime begun;
        real     sequence_us;
        logic    held_done;
        logic    held_pass;
        begun = $realtime;
        while (done !== 1'b1 && $realtime - begun < CASE_NS) begin
            @(negedge clk);
        end
        sequence_us = ($realtime - case_start) / 1000.0;
        check(done === 1'b1 && busy === 1'b0 && rf_req === 1'b0 && adc_req === 1'b0,
              "finished: done within the bound, busy, rf_req and adc_req low");
        check(band_fail === expect_fail && pass === (expect_fail == 4'b0000) && timeout === expect_timeout,
              $sformatf("result: band_fail %b pass %b timeout %b, expected %b %b %b",
                        band_fail, pass, timeout, expect_fail, expect_fail == 4'b0000, expect_timeout));
        held_done = done;
        held_pass = pass;
        repeat (20) @(negedge clk);
        check(done === held_done && pass === held_pass, "held: done and pass held after done");
        check(done_rises == 1, $sformatf("done_once: done rose %0d times", done_rises));
        check(rf_requests == expect_rf && adc_aborts == expect_aborts,
              $sformatf("requests: %0d rf_req and %0d unanswered adc_req, expected %0d and %0d",
                        rf_requests, adc_aborts, expect_rf, expect_aborts));
        check(!bad_order,  "band_order: band follows the rises of rf_req");
        check(!bad_early,  "band_early: band valid before rf_req rises");
        check(!bad_held,   "band_held: band steady until rf_ack has fallen");
        check(!bad_ack,    "ack_low: rf_ack low as rf_req rises");
        check(!bad_owner,  "ownership: EN and TEST owned only while busy");
        check(!bad_phase,  "adc_phase: adc_req rises only with adc_valid low");
        check(!bad_select, "adc_select: adc_sel steady through a conversion");
        check(!bad_settle, "settling: settling time before every code");
        check(!bad_reads,  "read_order: input and output, tone off then on");
        check(!clean || !unlisted, "readings: tone on a listed state and tone only");
        $display("case %-24s band_fail %b pass %b timeout %b rf_req %0d adc_req %0d  %0.1f us",
                 case_name, band_fail, pass, timeout, rf_requests, adc_requests, sequence_us);
        watch = 1'b0;
        reset_models();
        set_defaults();
        repeat (4) @(negedge clk);
    endtask

    task automatic run_case(input string name, input logic [3:0] expect_fail, input logic expect_timeout,
                            input int expect_rf, input int expect_aborts);
        clean = !expect_timeout;
        begin_case(name);
        end_case(expect_fail, expect_timeout, expect_rf, expect_aborts);
    endtask

    // ==========================================================================
    // Cases
    // ==========================================================================
    // Run cases come from selftest_cases.svh: each corner's good part, its six
    // stuck switches, its parts just outside 8 and 20 dB in each band, and the
    // window and pair edges. A stuck switch must fail the part. A good part
    // that fails, or a band read in a wrong state that still passes, is
    // counted as a miss of the method and listed, since the sequencer did as
    // judged. The bands that a corner's good part fails are its own misses,
    // so the stuck switches and limit parts that follow it may fail them too.
    int         misses = 0;
    string      missed [$];
    logic [3:0] good_fail = 4'b0000;

    task automatic case_run(input int index);
        string      name;
        int         kind;
        logic [3:0] wrong;
        load_case(index);
        name  = run_name;
        kind  = run_kind;
        wrong = run_wrong;
        run_case(name, run_expect, 1'b0, STEPS, 0);
        case_name = name;
        if (kind == GOOD) begin
            good_fail = band_fail;
            if (pass !== 1'b1) begin
                misses++;
                missed.push_back($sformatf("%s: a good part fails, band_fail %b", name, band_fail));
            end
        end
        // A limit part lies just outside 8 or 20 dB in the band that run_wrong
        // names, with every other band good. The pair and cross checks judge
        // both pair bands, so either may fail with the other.
        if (kind == LIMIT) begin
            logic [3:0] allowed;
            allowed = wrong | (((wrong & 4'b0011) != 4'b0000) ? 4'b0011 : 4'b0000) | good_fail;
            check(pass === 1'b0, "limit: a part outside 8 to 20 dB fails");
            if ((band_fail & wrong) == 4'b0000 || (band_fail & ~allowed) != 4'b0000) begin
                misses++;
                missed.push_back($sformatf("%s: band_fail %b, expected %b", name, band_fail, wrong));
            end
        end
        if (kind == FAULT) begin
            check(pass === 1'b0, "caught: a stuck switch fails the part");
            check((band_fail & ~wrong & ~good_fail & 4'b1100) == 4'b0000,
                  "good_bands: 3.5 and 5.8 GHz bands in their own state pass");
            if ((band_fail & wrong) != wrong) begin
                misses++;
                missed.push_back($sformatf("%s: band_fail %b leaves %b read in a wrong state",
                                           name, band_fail, wrong & ~band_fail));
            end
        end
    endtask

    task automatic case_passthrough;
        case_name = "passthrough";
        clear_monitors();
        watch = 1'b1;
        @(negedge clk);
        reg_en   = 3'b101;
        reg_test = 1'b1;
        repeat (2) @(negedge clk);
        check(en === 3'b101 && test === 1'b1, "passthrough: reg_en 101 and reg_test 1 before start");
        reg_en   = 3'b010;
        reg_test = 1'b0;
        repeat (2) @(negedge clk);
        check(en === 3'b010 && test === 1'b0, "passthrough: reg_en 010 and reg_test 0 before start");
        reg_en   = 3'b110;
        clean    = 1'b1;
        begin_case("passthrough");
        reg_test = 1'b1;
        repeat (3) @(negedge clk);
        reg_test = 1'b0;
        end_case(4'b0000, 1'b0, STEPS, 0);
        check(en === 3'b110 && test === 1'b0, "passthrough: reg_en 110 and reg_test 0 after done");
        reg_en = 3'b000;
        repeat (2) @(negedge clk);
        check(en === 3'b000 && test === 1'b0, "passthrough: reg_en 000 after done");
    endtask

    task automatic case_start_while_busy;
        fork
            begin
                wait (rf_requests == 2);
                repeat (3) begin
                    pulse_start();
                    repeat (5) @(negedge clk);
                end
            end
        join_none
        run_case("start_while_busy", 4'b0000, 1'b0, STEPS, 0);
    endtask

    task automatic case_reset_mid_sequence;
        case_name = "reset_mid_sequence";
        clear_monitors();
        watch = 1'b0;
        pulse_start();
        wait (band === 2'd2 && rf_req === 1'b1);
        @(posedge rf_ack);
        repeat (3) @(posedge clk);
        #13;
        rst_n = 1'b0;
        #1;
        check(busy === 1'b0 && done === 1'b0 && pass === 1'b0 && band_fail === 4'b0000 && timeout === 1'b0
              && rf_req === 1'b0 && adc_req === 1'b0 && en === 3'b000 && test === 1'b0 && band === 2'b00,
              "reset: outputs idle at once when rst_n falls");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        reset_models();
        repeat (4) @(negedge clk);
        check(busy === 1'b0 && rf_req === 1'b0 && adc_req === 1'b0, "reset: idle after release");
        run_case("after_reset", 4'b0000, 1'b0, STEPS, 0);
    endtask

    // Output change of one step cut to 1 %
    task automatic kill_output(input int step);
        on_level[step][1] = off_level[1] - 0.01 * (off_level[1] - on_level[step][1]);
        model_epoch++;
    endtask

    initial begin
        set_defaults();
        check(run_kind == GOOD, $sformatf("cases: case 0 is %s, not a good part", run_name));
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // Good parts and stuck switches at the corners, window and pair edges
        case_passthrough();
        for (int index = 0; index < RUN_CASES; index++) begin
            case_run(index);
        end

        // Dead parts
        ibias_open = 1'b1;
        model_epoch++;
        run_case("ibias_open", 4'b1111, 1'b0, STEPS, 0);
        test_dead = 1'b1;
        model_epoch++;
        run_case("test_dead", 4'b1111, 1'b0, STEPS, 0);
        tone_missing = 1'b1;
        run_case("no_tone", 4'b1111, 1'b0, STEPS, 0);
        kill_output(2);
        run_case("dead_branch_3g5", 4'b0100, 1'b0, STEPS, 0);

        // Code floor, own and cross readings. The two pair states read one
        // code under the top of their windows, since own outputs of 8 to 11
        // codes would fail the pair check as well.
        set_middle(8, 7, 7, 8);
        dout[0] = top_change(0, 8);
        dout[1] = top_change(1, 7);
        set_codes();
        run_case("code_floor", 4'b0110, 1'b0, STEPS, 0);
        set_middle(60, 60, 60, 60);
        din[4] = 7;
        set_codes();
        run_case("cross_input_floor", 4'b0011, 1'b0, STEPS, 0);
        set_middle(60, 60, 60, 60);
        dout[5] = 7;
        set_codes();
        run_case("cross_output_floor", 4'b0011, 1'b0, STEPS, 0);

        // Output rises with the tone; the pair check then fails as well
        set_middle(50, 50, 50, 50);
        dout[1] = -20;
        set_codes();
        run_case("output_rises", 4'b0011, 1'b0, STEPS, 0);

        // ADC handshake. A reading takes 4 x average codes, so the stuck
        // adc_valid follows the last tone-off code of the second reading and
        // the missing one is the first tone-on code of the fourth.
        adc_hold = 20;
        run_case("adc_valid_held_short", 4'b0000, 1'b0, STEPS, 0);
        adc_hold = 20;
        kill_output(1);
        run_case("adc_valid_held_dead_2g5", 4'b0011, 1'b0, STEPS, 0);
        adc_stuck_from = 6 * average - 1;
        run_case("adc_valid_stuck", 4'b1111, 1'b1, 2, 0);
        adc_delay = 50;
        run_case("adc_valid_late", 4'b0000, 1'b0, STEPS, 0);
        adc_missing = 14 * average;
        run_case("adc_valid_missing", 4'b1000, 1'b1, STEPS, 1);

        // Tester handshake
        ack_delay[1] = 2.5e6;
        run_case("rf_ack_late", 4'b0000, 1'b0, STEPS, 0);
        ack_delay[2] = -1.0;
        run_case("rf_ack_missing", 4'b0100, 1'b1, STEPS, 0);
        ack_stuck_request = STEPS - 1;
        run_case("rf_ack_stuck", 4'b0011, 1'b1, STEPS, 0);

        // Control
        case_start_while_busy();
        case_reset_mid_sequence();

        $display("checks: %0d", checks);
        foreach (failed[index]) begin
            $display("failed %s", failed[index]);
        end
        foreach (missed[index]) begin
            $display("miss %s", missed[index]);
        end
        $display("misses = %0d", misses);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
