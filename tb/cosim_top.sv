// =============================================================================
// cosim_top.sv  Sequencer, ADC and tester inside ngspice's d_cosim
// =============================================================================
`timescale 1ns/1ps

module cosim_top (
  input  logic [11:0] from_spice,
  output logic [15:0] to_spice
);

  // ---------------------------------------------------------------------------
  // Clock, reset and start
  // ---------------------------------------------------------------------------
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;

  always #25 clk = ~clk;

  initial begin
    $timeformat(-9, 1, " ns", 10);
    #110 rst_n = 1'b1;
    #100 start = 1'b1;
    #50  start = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  logic [11:0] adc_data;
  logic        adc_valid, adc_req, adc_sel;
  logic        rf_req, rf_ack;
  logic [2:0]  en;
  logic        test, busy, done, pass, timeout;
  logic [3:0]  band_fail;
  logic [1:0]  band;

  selftest_seq sequencer (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .reg_en    (3'b000),
    .reg_test  (1'b0),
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

  // ---------------------------------------------------------------------------
  // Auxiliary ADC
  // ---------------------------------------------------------------------------
  // The code of the selected DET pin is quantised in ngspice and taken two
  // clocks after the request, which stands for the conversion time.
  initial begin
    adc_valid = 1'b0;
    adc_data  = '0;
    forever begin
      @(posedge adc_req);
      repeat (2) @(posedge clk);
      adc_data  = from_spice;
      adc_valid = 1'b1;
      $display("%t band %0d test %b rf %b adc_sel %b code %0d", $time, band, test, rf_ack, adc_sel, adc_data);
      wait (!adc_req);
      @(posedge clk);
      adc_valid = 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Tester
  // ---------------------------------------------------------------------------
  // The CW source switches 50 ns after rf_req and answers 50 ns later.
  logic rf_on = 1'b0;

  initial begin
    rf_ack = 1'b0;
    forever begin
      @(posedge rf_req);
      #50 rf_on  = 1'b1;
      #50 rf_ack = 1'b1;
      @(negedge rf_req);
      #50 rf_on  = 1'b0;
      #50 rf_ack = 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Result
  // ---------------------------------------------------------------------------
  always @(posedge done)
    $display("%t done pass %b band_fail %b timeout %b", $time, pass, band_fail, timeout);

  assign to_spice = {band, rf_on, adc_sel, test, en, busy, done, pass, timeout, band_fail};

endmodule
