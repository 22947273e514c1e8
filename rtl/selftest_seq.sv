// ==============================================================================
// selftest_seq.sv  Band-by-band self-test of the four-band LNA
// ==============================================================================

module selftest_seq #(
    parameter int SETTLE       = 8,     // 400 ns, past the detector start and 9 loaded DET time constants
    parameter int AVERAGE_LOG2 = 5,     // 32 conversions of each pin a level, against the pins' own noise
    parameter int ADC_WAIT     = 64,    // 3.2 us for each phase of the ADC handshake
    parameter int RF_WAIT      = 65535  // 3.3 ms for the tester's source to switch
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [2:0]  reg_en,
    input  logic        reg_test,
    input  logic [11:0] adc_data,
    input  logic        adc_valid,
    input  logic        rf_ack,
    output logic [2:0]  en,
    output logic        test,
    output logic        adc_sel,
    output logic        adc_req,
    output logic        rf_req,
    output logic [1:0]  band,
    output logic        busy,
    output logic        done,
    output logic        pass,
    output logic [3:0]  band_fail,
    output logic        timeout
);

    // Floor, windows and pair guard, generated from the transistor runs
    `include "selftest_windows.svh"

    // ==========================================================================
    // Widths
    // ==========================================================================
    function automatic int larger(input int first, input int second);
        return (first > second) ? first : second;
    endfunction

    localparam int STEPS      = 6;
    localparam int LAST_STEP  = STEPS - 1;
    localparam int WAIT_MAX   = larger(larger(RF_WAIT, ADC_WAIT), SETTLE);
    localparam int WAIT_W     = $clog2(WAIT_MAX + 1);

    // Pair slots: a = 111 at 2.3 GHz, b = 111 at 2.5 GHz, d = 011 at 2.5 GHz.
    // c = 011 at 2.3 GHz is the last reading and stays in the judge's
    // output change.
    localparam int SLOT_A = 0;
    localparam int SLOT_B = 1;
    localparam int SLOT_D = 3;
    localparam logic [3:0] PAIR_BANDS = 4'b0011;

    typedef enum logic [3:0] {
        IDLE,
        SETTLE_OFF,
        READ_OFF_IN,
        READ_OFF_OUT,
        TONE_ON,
        SETTLE_ON,
        READ_ON_IN,
        READ_ON_OUT,
        TONE_OFF,
        WINDOW,
        JUDGE,
        PAIR_JUDGE
    } state_t;

    // Binary state codes, since Yosys would give each state a flop
    (* fsm_encoding = "binary" *)
    state_t               state;
    logic [2:0]           step;
    logic [WAIT_W-1:0]    wait_count;
    logic                 start_last;
    logic [1:0]           ack_sync;
    logic [1:0]           valid_sync;

    logic                 start_rise;
    logic                 ack_seen;
    logic                 valid_seen;
    logic                 settled;
    logic                 adc_expired;
    logic                 rf_expired;
    logic                 select;
    logic                 own_band;
    logic                 stored;
    logic                 reading;
    logic                 tone_on;
    logic                 take;

    logic [11:0]          change_in;
    logic [11:0]          change_out;
    logic                 floor_fail;
    logic [3:0]           step_bits;
    logic                 level_last;
    logic                 judged;
    logic                 judge_fail;
    logic [3:0]           final_fail;

    // ==========================================================================
    // Steps
    // ==========================================================================
    // The four bands in their own states, then the 2.3 GHz state at the
    // 2.5 GHz tone and the 2.5 GHz state at the 2.3 GHz tone.
    function automatic logic [2:0] step_enables(input logic [2:0] index);
        case (index)
            3'd0:    return 3'b111;
            3'd1:    return 3'b011;
            3'd2:    return 3'b001;
            3'd3:    return 3'b000;
            3'd4:    return 3'b111;
            default: return 3'b011;
        endcase
    endfunction

    function automatic logic [1:0] step_tone(input logic [2:0] index);
        case (index)
            3'd0:    return 2'd0;
            3'd1:    return 2'd1;
            3'd2:    return 2'd2;
            3'd3:    return 2'd3;
            3'd4:    return 2'd1;
            default: return 2'd0;
        endcase
    endfunction

    function automatic logic [1:0] step_slot(input logic [2:0] index);
        case (index)
            3'd0:    return 2'(SLOT_A);
            3'd1:    return 2'(SLOT_D);
            default: return 2'(SLOT_B);
        endcase
    endfunction

    // ==========================================================================
    // Input synchronizers
    // ==========================================================================
    // rf_ack comes from the tester and adc_valid from another block, so both
    // pass two flops. adc_data is only read while adc_valid holds it steady.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ack_sync   <= '0;
            valid_sync <= '0;
            start_last <= 1'b0;
        end else begin
            ack_sync   <= {ack_sync[0], rf_ack};
            valid_sync <= {valid_sync[0], adc_valid};
            start_last <= start;
        end
    end

    assign ack_seen   = ack_sync[1];
    assign valid_seen = valid_sync[1];
    // A sequence starts on the rising edge of start, so a start held high
    // can't run it again after done.
    assign start_rise = start & ~start_last;
    assign select     = (state == READ_OFF_OUT) || (state == READ_ON_OUT);
    assign tone_on    = (state == READ_ON_IN) || (state == READ_ON_OUT);
    assign reading    = (state == READ_OFF_IN) || (state == READ_OFF_OUT) || tone_on;
    assign take       = reading && adc_req && valid_seen;

    // ==========================================================================
    // Wait bounds
    // ==========================================================================
    assign settled     = (wait_count == WAIT_W'(SETTLE - 1));
    assign adc_expired = (wait_count == WAIT_W'(ADC_WAIT - 1));
    assign rf_expired  = (wait_count == WAIT_W'(RF_WAIT - 1));

    // ==========================================================================
    // Floor and window
    // ==========================================================================
    // A cross reading has no window of its own. Both of its changes must
    // clear FLOOR, so that the pair check never rests on an empty output and
    // a dead input detector fails even though the pair check leaves it out.
    assign own_band    = (step < 3'd4);
    assign stored      = (step == 3'd0) || (step == 3'd1) || (step == 3'd4);
    assign floor_fail  = (change_in < 12'(FLOOR)) || (!own_band && change_out < 12'(FLOOR));
    assign step_bits   = own_band ? (4'b0001 << step[1:0]) : PAIR_BANDS;

    // out_a out_d PAIR_SCALE >= out_b out_c PAIR_GUARD. Changes a and c, and
    // d and b, compare the two states at one tone, so the tester's source
    // power cancels without the input changes.
    assign final_fail  = band_fail | (judge_fail ? PAIR_BANDS : 4'b0000);

    // Changes, window products and pair products, one bit a clock
    selftest_judge #(
        .AVERAGE_LOG2   (AVERAGE_LOG2)
    ) judge (
        .clk            (clk),
        .rst_n          (rst_n),
        .adc_data       (adc_data),
        .take           (take),
        .restart        (state == TONE_OFF),
        .tone_on        (tone_on),
        .output_side    (select),
        .window_request (state == WINDOW),
        .pair_request   (state == PAIR_JUDGE),
        .band           (step[1:0]),
        .store          ((state == JUDGE) && stored),
        .slot           (step_slot(step)),
        .change_in      (change_in),
        .change_out     (change_out),
        .level_last     (level_last),
        .judged         (judged),
        .fail           (judge_fail)
    );

    // ==========================================================================
    // Sequence
    // ==========================================================================
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            step       <= '0;
            wait_count <= '0;
            en         <= '0;
            test       <= 1'b0;
            adc_sel    <= 1'b0;
            adc_req    <= 1'b0;
            rf_req     <= 1'b0;
            band       <= '0;
            busy       <= 1'b0;
            done       <= 1'b0;
            pass       <= 1'b0;
            band_fail  <= '0;
            timeout    <= 1'b0;
        end else begin
            case (state)

                IDLE: begin
                    en   <= reg_en;
                    test <= reg_test;
                    if (start_rise) begin
                        state      <= SETTLE_OFF;
                        step       <= '0;
                        wait_count <= '0;
                        band       <= step_tone(3'd0);
                        en         <= step_enables(3'd0);
                        test       <= 1'b1;
                        busy       <= 1'b1;
                        done       <= 1'b0;
                        pass       <= 1'b0;
                        band_fail  <= '0;
                        timeout    <= 1'b0;
                    end
                end

                SETTLE_OFF, SETTLE_ON: begin
                    if (settled) begin
                        if (state == SETTLE_OFF) begin
                            state <= READ_OFF_IN;
                        end else begin
                            state <= READ_ON_IN;
                        end
                        wait_count <= '0;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

                // Four-phase handshake. A request waits for adc_valid to fall,
                // so that a held adc_valid is never taken as a second code.
                // adc_sel moves only between handshakes, one edge ahead of
                // adc_req.
                READ_OFF_IN, READ_OFF_OUT, READ_ON_IN, READ_ON_OUT: begin
                    if (!adc_req && !valid_seen && adc_sel != select) begin
                        adc_sel <= select;
                    end else if (!adc_req && !valid_seen) begin
                        adc_req    <= 1'b1;
                        wait_count <= '0;
                    end else if (adc_req && valid_seen) begin
                        adc_req    <= 1'b0;
                        wait_count <= '0;
                        case (state)
                            READ_OFF_IN: begin
                                state  <= READ_OFF_OUT;
                            end
                            READ_OFF_OUT: begin
                                if (level_last) begin
                                    rf_req <= 1'b1;
                                    state  <= TONE_ON;
                                end else begin
                                    state  <= READ_OFF_IN;
                                end
                            end
                            READ_ON_IN: begin
                                state  <= READ_ON_OUT;
                            end
                            default: begin
                                if (level_last) begin
                                    rf_req <= 1'b0;
                                    state  <= TONE_OFF;
                                end else begin
                                    state  <= READ_ON_IN;
                                end
                            end
                        endcase
                    end else if (adc_expired) begin
                        adc_req    <= 1'b0;
                        rf_req     <= 1'b0;
                        wait_count <= '0;
                        band_fail  <= band_fail | step_bits;
                        timeout    <= 1'b1;
                        state      <= TONE_OFF;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

                TONE_ON: begin
                    if (ack_seen) begin
                        state      <= SETTLE_ON;
                        wait_count <= '0;
                    end else if (rf_expired) begin
                        rf_req     <= 1'b0;
                        wait_count <= '0;
                        band_fail  <= band_fail | step_bits;
                        timeout    <= 1'b1;
                        state      <= TONE_OFF;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

                // band holds until rf_ack has fallen or its wait ran out.
                TONE_OFF: begin
                    if (!ack_seen) begin
                        state      <= state_t'(own_band ? WINDOW : JUDGE);
                        wait_count <= '0;
                    end else if (rf_expired) begin
                        wait_count <= '0;
                        band_fail  <= band_fail | step_bits;
                        timeout    <= 1'b1;
                        state      <= state_t'(own_band ? WINDOW : JUDGE);
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

                // 26 clocks: the two window passes and the handshake
                WINDOW: begin
                    if (judged) begin
                        state <= JUDGE;
                        if (judge_fail) begin
                            band_fail <= band_fail | step_bits;
                        end
                    end
                end

                JUDGE: begin
                    wait_count <= '0;
                    if (floor_fail) begin
                        band_fail <= band_fail | step_bits;
                    end
                    if (step == 3'(LAST_STEP)) begin
                        state <= PAIR_JUDGE;
                    end else begin
                        state <= SETTLE_OFF;
                        step  <= step + 1'b1;
                        band  <= step_tone(step + 1'b1);
                        en    <= step_enables(step + 1'b1);
                    end
                end

                // 50 clocks: the three pair passes and the handshake. The
                // pair check can't tell which of the 2.3 and 2.5 GHz states
                // moved, so it fails both bands.
                PAIR_JUDGE: begin
                    if (judged) begin
                        state     <= IDLE;
                        en        <= reg_en;
                        test      <= reg_test;
                        busy      <= 1'b0;
                        done      <= 1'b1;
                        band_fail <= final_fail;
                        pass      <= ~|final_fail;
                    end
                end

                default: begin
                    state <= IDLE;
                end

            endcase
        end
    end

endmodule
