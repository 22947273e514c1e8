// ==============================================================================
// selftest_noise_tb.sv  Self-test outcomes with DET pin noise
// ==============================================================================

`timescale 1ns / 1ps

module selftest_noise_tb;

    // ==========================================================================
    // Constants
    // ==========================================================================
    localparam real CASE_NS      = 45.0e6;   // bound on one sequence, above 6 x 2 x RF_WAIT
    localparam real RELEASE_NS   = 701.3;    // rf_ack fall after rf_req falls
    localparam int  ADC_DELAY    = 6;        // cycles from adc_req to adc_valid
    localparam int  STUCK_CASES  = 6;
    localparam int  PROCESSES    = 64;       // most noise processes of a file
    localparam int  NORMAL_SCALE = 1000000;  // $dist_normal gives integers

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

    wire biased = (test === 1'b1);

    // Steps, case levels, detectors and ADC
    `include "selftest_models.svh"

    always #(CLOCK_NS / 2.0) clk = ~clk;

    string stuck_name [0:STUCK_CASES-1] = '{"s0_off", "s0_on", "s1_off", "s1_on", "s2_off", "s2_on"};

    task automatic stop(input string reason);
        $display("error: %s", reason);
        $fatal(1, "selftest_noise_tb stopped");
    endtask

    // ==========================================================================
    // Case settings
    // ==========================================================================
    string run_name;
    int    run_kind;

    task automatic set_case(input string name, input int kind, input real supply, input logic [3:0] expect_fail,
                            input logic [3:0] wrong, input int off_in, input int off_out);
        run_name     = name;
        run_kind     = kind;
        vdd          = supply;
        off_level[0] = code_level(off_in);
        off_level[1] = code_level(off_out);
        model_epoch++;
    endtask

    task automatic set_reading(input int step, input logic [2:0] state, input int tone,
                               input int on_in, input int on_out);
        if (state !== step_state[step] || tone != step_tone[step]) begin
            stop($sformatf("reading %0d of %s is in state %b at tone %0d", step, run_name, state, tone));
        end
        on_level[step][0] = code_level(on_in);
        on_level[step][1] = code_level(on_out);
        model_epoch++;
    endtask

    `include "selftest_cases.svh"

    // ==========================================================================
    // Pin noise
    // ==========================================================================
    // First-order Gauss-Markov processes, each updated exactly over the time
    // since its own last update
    int    processes = 0;
    int    process_pin   [0:PROCESSES-1];
    real   process_tau   [0:PROCESSES-1];   // ns
    real   process_sigma [0:PROCESSES-1];   // V
    real   process_value [0:PROCESSES-1];
    real   process_time  [0:PROCESSES-1];
    int    seed = 20260417;

    function automatic real normal;
        return $dist_normal(seed, 0, NORMAL_SCALE) / real'(NORMAL_SCALE);
    endfunction

    function automatic bit blank(input string line);
        for (int index = 0; index < line.len(); index++) begin
            if (line[index] != " " && line[index] != "\t" && line[index] != "\n" && line[index] != "\r") begin
                return 1'b0;
            end
        end
        return 1'b1;
    endfunction

    task automatic read_noise(input string path);
        int    file;
        int    number;
        int    items;
        string line;
        string pin;
        string extra;
        real   tau_s;
        real   sigma_v;
        real   power [0:1];

        file = $fopen(path, "r");
        if (file == 0) begin
            stop($sformatf("noise file %s cannot be opened", path));
        end
        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            if (blank(line)) begin
                continue;
            end
            items = $sscanf(line, "%s %f %f %s", pin, tau_s, sigma_v, extra);
            if (items != 3 || !(pin == "in" || pin == "out")) begin
                stop($sformatf("%s line %0d is not 'pin tau_s sigma_v'", path, number));
            end
            if (!(tau_s > 0.0 && tau_s < 1.0e3 && sigma_v >= 0.0 && sigma_v < 1.0)) begin
                stop($sformatf("%s line %0d: tau %g s or sigma %g V out of range", path, number, tau_s, sigma_v));
            end
            if (processes == PROCESSES) begin
                stop($sformatf("%s holds more than %0d processes", path, PROCESSES));
            end
            process_pin[processes]   = (pin == "out") ? 1 : 0;
            process_tau[processes]   = tau_s * 1.0e9;
            process_sigma[processes] = sigma_v;
            processes++;
        end
        $fclose(file);

        // Both pins must carry noise
        if (processes == 0) begin
            stop($sformatf("%s holds no noise process", path));
        end
        power = '{0.0, 0.0};
        for (int pin_index = 0; pin_index < 2; pin_index++) begin
            items = 0;
            for (int index = 0; index < processes; index++) begin
                if (process_pin[index] == pin_index) begin
                    items++;
                    power[pin_index] += process_sigma[index] ** 2;
                end
            end
            if (items == 0) begin
                stop($sformatf("%s holds no process of pin %0d (0 in, 1 out)", path, pin_index));
            end
        end
        $display("pin noise from %s: %0d processes, in %0.4f mV rms, out %0.4f mV rms",
                 path, processes, 1.0e3 * $sqrt(power[0]), 1.0e3 * $sqrt(power[1]));
    endtask

    // Stationary start of every process
    task automatic restart_noise;
        for (int index = 0; index < processes; index++) begin
            process_value[index] = process_sigma[index] * normal();
            process_time[index]  = $realtime;
        end
    endtask

    function automatic real pin_noise(input int pin);
        real total;
        real decay;
        total = 0.0;
        for (int index = 0; index < processes; index++) begin
            if (process_pin[index] == pin) begin
                decay = $exp(-($realtime - process_time[index]) / process_tau[index]);
                process_value[index] = process_value[index] * decay
                                     + process_sigma[index] * $sqrt(1.0 - decay * decay) * normal();
                process_time[index]  = $realtime;
                total += process_value[index];
            end
        end
        return total;
    endfunction

    // ==========================================================================
    // ADC
    // ==========================================================================
    // 12 bits over 0 to VDD. The pin and its noise are sampled as adc_req rises.
    int conversions = 0;

    always begin : adc_model
        int pin;
        int code;
        int cycle;
        wait (adc_req === 1'b1);
        conversions++;
        pin  = (adc_sel === 1'b1) ? 1 : 0;
        code = adc_code(det_voltage(pin) + pin_noise(pin));
        cycle = 0;
        while (cycle < ADC_DELAY && adc_req === 1'b1) begin
            @(posedge clk);
            cycle++;
        end
        if (adc_req === 1'b1) begin
            #1;
            adc_data  = code[11:0];
            adc_valid = 1'b1;
            wait (adc_req !== 1'b1);
            @(posedge clk);
            #1;
            adc_valid = 1'b0;
            adc_data  = 'x;
        end
    end

    // ==========================================================================
    // Tester
    // ==========================================================================
    // Answers of 0.9 to 3.1 us, one per tone as in selftest_tb.sv. A request
    // that falls before its answer is given up.
    real ack_delay [0:3] = '{2513.7, 1731.2, 3107.9, 922.4};
    int  tone_requests = 0;

    always begin : tester_model
        int request_band;
        wait (rf_req === 1'b1);
        tone_requests++;
        request_band = band;
        fork
            #(ack_delay[request_band]);
            wait (rf_req !== 1'b1);
        join_any
        disable fork;
        if (rf_req === 1'b1) begin
            tone_band = request_band;
            tone_on   = 1'b1;
            rf_ack    = 1'b1;
            wait (rf_req !== 1'b1);
            #(RELEASE_NS);
            tone_on = 1'b0;
            rf_ack  = 1'b0;
        end
    end

    // ==========================================================================
    // Sequences
    // ==========================================================================
    task automatic pulse_start;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic run_sequence(output logic result_pass, output logic [3:0] result_fail);
        realtime begun;
        restart_noise();
        begun = $realtime;
        pulse_start();
        fork
            wait (done === 1'b1);
            #(CASE_NS);
        join_any
        disable fork;
        if (done !== 1'b1) begin
            stop($sformatf("%s: no done within %0.0f us", run_name, ($realtime - begun) / 1.0e3));
        end
        if (timeout !== 1'b0 || (pass !== 1'b0 && pass !== 1'b1)) begin
            stop($sformatf("%s: timeout %b pass %b at %0.1f us", run_name, timeout, pass, $realtime / 1.0e3));
        end
        result_pass = pass;
        result_fail = band_fail;
        @(negedge clk);
    endtask

    task automatic find_case(input string name, input int kind, output int found);
        found = -1;
        for (int index = 0; index < RUN_CASES && found < 0; index++) begin
            load_case(index);
            if (run_name == name) begin
                found = index;
            end
        end
        if (found < 0) begin
            stop($sformatf("selftest_cases.svh holds no case %s", name));
        end
        if (run_kind != kind) begin
            stop($sformatf("case %s is of kind %0d, not %0d", name, run_kind, kind));
        end
    endtask

    string limit_name [0:7] = '{"2g3_raised", "2g3_lowered", "2g5_raised", "2g5_lowered",
                                "3g5_raised", "3g5_lowered", "5g8_raised", "5g8_lowered"};
    string corner;
    string noise_path;
    int    sequences_good  = 200;
    int    sequences_stuck = 100;
    int    sequences_limit = 0;
    int    good_case;
    int    stuck_case   [0:STUCK_CASES-1];
    int    stuck_passes [0:STUCK_CASES-1] = '{0, 0, 0, 0, 0, 0};
    int    band_fails   [0:3] = '{0, 0, 0, 0};
    int    good_fails = 0;
    int    stuck_total = 0;
    int    sequences = 0;

    initial begin
        logic       result_pass;
        logic [3:0] result_fail;

        if (!$value$plusargs("corner=%s", corner)) begin
            stop("no +corner=NETLIST_CORNER given");
        end
        if (!$value$plusargs("noise=%s", noise_path)) begin
            stop("no +noise=PATH given");
        end
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("sequences_good=%d", sequences_good));
        void'($value$plusargs("sequences_stuck=%d", sequences_stuck));
        void'($value$plusargs("sequences_limit=%d", sequences_limit));
        if (sequences_good < 1 || sequences_stuck < 1 || sequences_limit < 0) begin
            stop("sequence counts must be at least 1");
        end
        read_noise(noise_path);

        find_case({corner, "_good"}, GOOD, good_case);
        for (int stuck = 0; stuck < STUCK_CASES; stuck++) begin
            find_case({corner, "_", stuck_name[stuck]}, FAULT, stuck_case[stuck]);
        end
        $display("corner %s: seed %0d, %0d good and %0d stuck-switch sequences a case",
                 corner, seed, sequences_good, sequences_stuck);

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // Good part
        load_case(good_case);
        repeat (sequences_good) begin
            run_sequence(result_pass, result_fail);
            sequences++;
            if (result_pass !== 1'b1) begin
                good_fails++;
            end
            for (int bit_index = 0; bit_index < 4; bit_index++) begin
                band_fails[bit_index] += result_fail[bit_index];
            end
        end

        // Stuck switches
        for (int stuck = 0; stuck < STUCK_CASES; stuck++) begin
            load_case(stuck_case[stuck]);
            repeat (sequences_stuck) begin
                run_sequence(result_pass, result_fail);
                sequences++;
                if (result_pass === 1'b1) begin
                    stuck_passes[stuck]++;
                    stuck_total++;
                end
            end
        end

        // Parts just beyond 8 and 20 dB, read only when asked for, since the
        // windows leave the noise out and these rates are a record, not a row
        if (sequences_limit > 0) begin
            foreach (limit_name[part]) begin
                int limit_case;
                int limit_passes;
                find_case({corner, "_", limit_name[part]}, LIMIT, limit_case);
                load_case(limit_case);
                limit_passes = 0;
                repeat (sequences_limit) begin
                    run_sequence(result_pass, result_fail);
                    if (result_pass === 1'b1) begin
                        limit_passes++;
                    end
                end
                $display("limit_case_passes %s_%s = %0d of %0d", corner, limit_name[part],
                         limit_passes, sequences_limit);
            end
        end

        $display("corner %s: %0d conversions and %0d tone requests in %0.3f ms",
                 corner, conversions, tone_requests, $realtime / 1.0e6);
        $display("noise_good_fails = %0d", good_fails);
        $display("noise_stuck_passes = %0d", stuck_total);
        $display("noise_sequences = %0d", sequences);
        $display("noise_good_band_fails = %0d %0d %0d %0d", band_fails[0], band_fails[1], band_fails[2], band_fails[3]);
        for (int stuck = 0; stuck < STUCK_CASES; stuck++) begin
            $display("noise_stuck_case_passes %s_%s = %0d", corner, stuck_name[stuck], stuck_passes[stuck]);
        end
        $finish;
    end

endmodule
