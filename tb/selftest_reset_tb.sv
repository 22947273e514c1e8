// ==============================================================================
// selftest_reset_tb.sv  Reset test of selftest_seq with unknown inputs
// ==============================================================================

`timescale 1ns / 1ps

module selftest_reset_tb;

    localparam real CLOCK_NS = 50.0;
    localparam int  OUTPUTS  = 11;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'bx;
    logic [2:0]  reg_en = 'x;
    logic        reg_test = 1'bx;
    logic [11:0] adc_data = 'x;
    logic        adc_valid = 1'bx;
    logic        rf_ack = 1'bx;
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

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // ==========================================================================
    // Output watch
    // ==========================================================================
    string names [0:OUTPUTS-1] = '{"en", "test", "adc_sel", "adc_req", "rf_req", "band",
                                   "busy", "done", "pass", "band_fail", "timeout"};
    bit    unknown [0:OUTPUTS-1];
    bit    watch = 1'b0;
    int    samples = 0;

    always @(negedge clk) begin
        if (watch) begin
            samples++;
            if ($isunknown(en))        unknown[0]  = 1'b1;
            if ($isunknown(test))      unknown[1]  = 1'b1;
            if ($isunknown(adc_sel))   unknown[2]  = 1'b1;
            if ($isunknown(adc_req))   unknown[3]  = 1'b1;
            if ($isunknown(rf_req))    unknown[4]  = 1'b1;
            if ($isunknown(band))      unknown[5]  = 1'b1;
            if ($isunknown(busy))      unknown[6]  = 1'b1;
            if ($isunknown(done))      unknown[7]  = 1'b1;
            if ($isunknown(pass))      unknown[8]  = 1'b1;
            if ($isunknown(band_fail)) unknown[9]  = 1'b1;
            if ($isunknown(timeout))   unknown[10] = 1'b1;
        end
    end

    // ==========================================================================
    // Sequence
    // ==========================================================================
    // Inputs stay unknown through reset. After release the ADC and tester
    // inputs stay unknown while idle, then a sequence runs with no answers,
    // so every wait runs out.
    initial begin
        int count;
        @(posedge clk);
        watch = 1'b1;
        repeat (10) @(negedge clk);

        start    = 1'b0;
        reg_en   = 3'b011;
        reg_test = 1'b0;
        rst_n    = 1'b1;
        repeat (10) @(negedge clk);

        adc_valid = 1'b0;
        rf_ack    = 1'b0;
        repeat (4) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (1000) @(negedge clk);

        count = 0;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (unknown[index]) begin
                count++;
                $display("unknown %s", names[index]);
            end
        end
        $display("samples: %0d", samples);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
