// ==============================================================================
// selftest_seq.sv  Band-by-band self-test of the four-band LNA
// ==============================================================================

module selftest_seq #(
    parameter int SETTLE   = 8,     // 400 ns, past the detector start and 9 loaded DET time constants
    parameter int FLOOR    = 8,     // least input change in codes, under half the least reading
    parameter int SCALE    = 256,   // window multiples are LOWER/SCALE and UPPER/SCALE
    parameter int LOWER    = 107,   // 8.03 dB reading, 8 dB rounded inward
    parameter int UPPER    = 1684,  // 19.9998 dB reading, 20 dB rounded inward
    parameter int ADC_WAIT = 64,    // 3.2 us for each phase of the ADC handshake
    parameter int RF_WAIT  = 65535  // 3.3 ms for the tester's source to switch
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

    // ==========================================================================
    // Widths
    // ==========================================================================
    localparam int WAIT_MAX  = (RF_WAIT > ADC_WAIT) ? ((RF_WAIT > SETTLE) ? RF_WAIT : SETTLE)
                                                    : ((ADC_WAIT > SETTLE) ? ADC_WAIT : SETTLE);
    localparam int WAIT_W    = $clog2(WAIT_MAX + 1);
    localparam int FACTOR    = (UPPER > SCALE) ? UPPER : SCALE;
    localparam int PRODUCT_W = 12 + $clog2(FACTOR + 1);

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
        JUDGE
    } state_t;

    state_t               state;
    logic [WAIT_W-1:0]    wait_count;
    logic                 start_last;
    logic [1:0]           ack_sync;
    logic [1:0]           valid_sync;
    logic [11:0]          off_in;
    logic [11:0]          off_out;
    logic [11:0]          on_in;
    logic [11:0]          on_out;

    logic                 start_rise;
    logic                 ack_seen;
    logic                 valid_seen;
    logic                 settled;
    logic                 adc_expired;
    logic                 rf_expired;
    logic                 select;

    logic [11:0]          change_in;
    logic [11:0]          change_out;
    logic [PRODUCT_W-1:0] out_scaled;
    logic [PRODUCT_W-1:0] in_lower;
    logic [PRODUCT_W-1:0] in_upper;
    logic                 judged_fail;
    logic [3:0]           band_bit;

    // ==========================================================================
    // Band enables
    // ==========================================================================
    function automatic logic [2:0] band_enables(input logic [1:0] index);
        case (index)
            2'd0:    return 3'b111;
            2'd1:    return 3'b011;
            2'd2:    return 3'b001;
            default: return 3'b000;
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

    // ==========================================================================
    // Wait bounds
    // ==========================================================================
    assign settled     = (wait_count == WAIT_W'(SETTLE - 1));
    assign adc_expired = (wait_count == WAIT_W'(ADC_WAIT - 1));
    assign rf_expired  = (wait_count == WAIT_W'(RF_WAIT - 1));

    // ==========================================================================
    // Window
    // ==========================================================================
    assign change_in   = (off_in > on_in) ? off_in - on_in : '0;
    assign change_out  = (off_out > on_out) ? off_out - on_out : '0;
    assign out_scaled  = PRODUCT_W'(change_out) * PRODUCT_W'(SCALE);
    assign in_lower    = PRODUCT_W'(change_in) * PRODUCT_W'(LOWER);
    assign in_upper    = PRODUCT_W'(change_in) * PRODUCT_W'(UPPER);
    assign judged_fail = (change_in < 12'(FLOOR)) || (out_scaled < in_lower) || (out_scaled > in_upper);
    assign band_bit    = 4'b0001 << band;

    // ==========================================================================
    // Sequence
    // ==========================================================================
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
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
            off_in     <= '0;
            off_out    <= '0;
            on_in      <= '0;
            on_out     <= '0;
        end else begin
            case (state)

                IDLE: begin
                    en   <= reg_en;
                    test <= reg_test;
                    if (start_rise) begin
                        state      <= SETTLE_OFF;
                        wait_count <= '0;
                        band       <= '0;
                        en         <= band_enables(2'd0);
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
                                off_in  <= adc_data;
                                state   <= READ_OFF_OUT;
                            end
                            READ_OFF_OUT: begin
                                off_out <= adc_data;
                                rf_req  <= 1'b1;
                                state   <= TONE_ON;
                            end
                            READ_ON_IN: begin
                                on_in   <= adc_data;
                                state   <= READ_ON_OUT;
                            end
                            default: begin
                                on_out  <= adc_data;
                                rf_req  <= 1'b0;
                                state   <= TONE_OFF;
                            end
                        endcase
                    end else if (adc_expired) begin
                        adc_req    <= 1'b0;
                        rf_req     <= 1'b0;
                        wait_count <= '0;
                        band_fail  <= band_fail | band_bit;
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
                        band_fail  <= band_fail | band_bit;
                        timeout    <= 1'b1;
                        state      <= TONE_OFF;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

                // band holds until rf_ack has fallen or its wait ran out.
                TONE_OFF: begin
                    if (!ack_seen) begin
                        state      <= JUDGE;
                        wait_count <= '0;
                    end else if (rf_expired) begin
                        wait_count <= '0;
                        band_fail  <= band_fail | band_bit;
                        timeout    <= 1'b1;
                        state      <= JUDGE;
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end
                end

                JUDGE: begin
                    wait_count <= '0;
                    if (judged_fail) begin
                        band_fail <= band_fail | band_bit;
                    end
                    if (band == 2'd3) begin
                        state <= IDLE;
                        en    <= reg_en;
                        test  <= reg_test;
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        pass  <= ~|(band_fail | (judged_fail ? band_bit : 4'b0000));
                    end else begin
                        state <= SETTLE_OFF;
                        band  <= band + 1'b1;
                        en    <= band_enables(band + 1'b1);
                    end
                end

                default: begin
                    state <= IDLE;
                end

            endcase
        end
    end

endmodule
