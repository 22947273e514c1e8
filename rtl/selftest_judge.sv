// ==============================================================================
// selftest_judge.sv  Detector changes and serial window and pair judge
// ==============================================================================

module selftest_judge #(
    parameter int AVERAGE_LOG2 = 5     // 32 conversions of each pin a level
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] adc_data,
    input  logic        take,
    input  logic        restart,
    input  logic        tone_on,
    input  logic        output_side,
    input  logic        window_request,
    input  logic        pair_request,
    input  logic [1:0]  band,
    input  logic        store,
    input  logic [1:0]  slot,
    output logic [11:0] change_in,
    output logic [11:0] change_out,
    output logic        level_last,
    output logic        judged,
    output logic        fail
);

    // Floor, windows and pair guard, generated from the transistor runs
    `include "selftest_windows.svh"

    // ==========================================================================
    // Widths
    // ==========================================================================
    function automatic int larger(input int first, input int second);
        return (first > second) ? first : second;
    endfunction

    localparam int WINDOW_MAX = larger(larger(larger(UPPER_2G3, UPPER_2G5), larger(UPPER_3G5, UPPER_5G8)),
                                       larger(larger(LOWER_2G3, LOWER_2G5), larger(LOWER_3G5, LOWER_5G8)));
    localparam int TERM_MAX   = larger(larger(WINDOW_MAX, WINDOW_SCALE), larger(larger(PAIR_SCALE, PAIR_GUARD), 4095));
    localparam int FACTOR_W   = $clog2(TERM_MAX + 1);
    localparam int SUM_W      = FACTOR_W + 2;

    // A level is the sum of AVERAGE codes, and a change the difference of
    // two such sums over AVERAGE, in codes.
    localparam int AVERAGE      = 1 << AVERAGE_LOG2;
    localparam int LEVEL_W      = 12 + AVERAGE_LOG2;

    // One counter numbers the bits of a pass and the conversions of a level
    localparam int COUNT_W      = larger(5, AVERAGE_LOG2);

    // Both pins' fraction bits sit in the accumulator between passes
    if (AVERAGE_LOG2 < 1 || 2 * AVERAGE_LOG2 > SUM_W) begin : fraction_bits
        $error("AVERAGE_LOG2 must leave both pins' fraction bits room in the accumulator");
    end

    // Pair slots: a = 111 at 2.3 GHz, b = 111 at 2.5 GHz, d = 011 at 2.5 GHz.
    // c = 011 at 2.3 GHz is the last reading and stays in change_out.
    localparam int SLOT_A = 0;
    localparam int SLOT_B = 1;
    localparam int SLOT_D = 3;

    typedef enum logic [2:0] {
        IDLE,
        LOWER,
        UPPER,
        PRODUCT_AD,
        PRODUCT_BC,
        GUARD,
        DONE
    } pass_t;

    // Binary state codes, since Yosys would give each pass a flop
    (* fsm_encoding = "binary" *)
    pass_t                     pass;
    logic [COUNT_W-1:0]        count;
    logic signed [SUM_W-1:0]   sum;
    logic [11:0]               slot_a;
    logic [11:0]               slot_b;
    logic [11:0]               slot_d;

    logic [LEVEL_W-1:0]        level_in;
    logic [LEVEL_W-1:0]        level_out;
    logic [LEVEL_W-1:0]        held;
    logic [LEVEL_W-1:0]        addend;
    logic [LEVEL_W:0]          total_codes;
    logic [LEVEL_W-1:0]        level;
    logic                      first;
    logic                      last;
    logic                      in_bit;
    logic                      out_bit;
    logic                      ad_bit;
    logic                      bc_bit;
    logic signed [SUM_W-1:0]   term;
    logic signed [SUM_W-1:0]   total;
    logic signed [SUM_W-1:0]   shifted;

    // Called with constant factors, so each term is one of four constants
    function automatic logic signed [SUM_W-1:0] choose(input int plus, input int minus,
                                                       input logic plus_bit, input logic minus_bit);
        case ({plus_bit, minus_bit})
            2'b10:   return SUM_W'(plus);
            2'b01:   return SUM_W'(-minus);
            2'b11:   return SUM_W'(plus - minus);
            default: return '0;
        endcase
    endfunction

    function automatic logic signed [SUM_W-1:0] lower_term(input logic [1:0] index, input logic din, input logic dout);
        case (index)
            2'd0:    return choose(WINDOW_SCALE, LOWER_2G3, dout, din);
            2'd1:    return choose(WINDOW_SCALE, LOWER_2G5, dout, din);
            2'd2:    return choose(WINDOW_SCALE, LOWER_3G5, dout, din);
            default: return choose(WINDOW_SCALE, LOWER_5G8, dout, din);
        endcase
    endfunction

    function automatic logic signed [SUM_W-1:0] upper_term(input logic [1:0] index, input logic din, input logic dout);
        case (index)
            2'd0:    return choose(UPPER_2G3, WINDOW_SCALE, din, dout);
            2'd1:    return choose(UPPER_2G5, WINDOW_SCALE, din, dout);
            2'd2:    return choose(UPPER_3G5, WINDOW_SCALE, din, dout);
            default: return choose(UPPER_5G8, WINDOW_SCALE, din, dout);
        endcase
    endfunction

    // ==========================================================================
    // Levels and changes
    // ==========================================================================
    // Each level is read as AVERAGE conversions of each pin in turn, input
    // first. The tone-off codes are summed, and the tone-on codes are taken
    // off that sum, held at 0 once it would go negative, since the level
    // falls with the tone on. The change register holds the upper 12 bits of
    // the sum, which are the change in codes once both levels are in. The
    // lower bits sit in the accumulator while no pass runs, so the sums need
    // no flops of their own. The sum starts at AVERAGE/2, so the change is
    // rounded to the nearest code.
    assign level_in    = {change_in, sum[AVERAGE_LOG2-1:0]};
    assign level_out   = {change_out, sum[2*AVERAGE_LOG2-1:AVERAGE_LOG2]};
    assign first       = !tone_on && (count == '0);
    assign level_last  = (count == COUNT_W'(AVERAGE - 1));
    assign held        = first ? LEVEL_W'(AVERAGE / 2) : (output_side ? level_out : level_in);
    assign addend      = LEVEL_W'(adc_data) ^ {LEVEL_W{tone_on}};
    assign total_codes = {1'b0, held} + {1'b0, addend} + (LEVEL_W + 1)'(tone_on);

    // A borrow out of the tone-on subtraction leaves the top bit clear
    assign level = (tone_on && !total_codes[LEVEL_W]) ? '0 : total_codes[LEVEL_W-1:0];

    // ==========================================================================
    // Shift and add
    // ==========================================================================
    // Each pass adds one bit of its operands a clock, least significant bit
    // first, and halves the signed sum. The bits that drop out below it are
    // final, so the sum's sign at the end is the sign of the whole sum of
    // products, and the sum needs only two bits above its largest factor.
    // The window passes take change_out WINDOW_SCALE - change_in LOWER and
    // change_in UPPER - change_out WINDOW_SCALE over 12 bits, so a negative
    // sum fails the band. The two products of the pair check are formed in
    // place, the low half shifting into slot d or change_out and the high
    // half loaded into slot a or b, and the guard pass takes product_ad
    // PAIR_SCALE - product_bc PAIR_GUARD over their 24 bits, shifting both
    // out.
    assign last    = (count == ((pass == GUARD) ? COUNT_W'(23) : COUNT_W'(11)));
    assign in_bit  = change_in[count[3:0]];
    assign out_bit = change_out[count[3:0]];
    assign ad_bit  = slot_d[0];
    assign bc_bit  = change_out[0];

    always_comb begin
        case (pass)
            LOWER:      term = lower_term(band, in_bit, out_bit);
            UPPER:      term = upper_term(band, in_bit, out_bit);
            PRODUCT_AD: term = ad_bit ? SUM_W'(slot_a) : '0;
            PRODUCT_BC: term = bc_bit ? SUM_W'(slot_b) : '0;
            GUARD:      term = choose(PAIR_SCALE, PAIR_GUARD, ad_bit, bc_bit);
            default:    term = '0;
        endcase
    end

    assign total   = sum + term;
    assign shifted = total >>> 1;

    // ==========================================================================
    // Passes
    // ==========================================================================
    // A request is held until judged rises and is then dropped, as in the
    // ADC handshake. fail holds until the next request. Codes are taken and
    // changes stored only between passes. restart comes after the last code
    // of every reading and before any pass, and clears the fraction bits
    // and the conversion count that a level leaves in the accumulator.
    assign judged = (pass == DONE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pass       <= IDLE;
            count      <= '0;
            sum        <= '0;
            fail       <= 1'b0;
            change_in  <= '0;
            change_out <= '0;
            slot_a     <= '0;
            slot_b     <= '0;
            slot_d     <= '0;
        end else begin
            if (restart) begin
                count <= '0;
                sum   <= '0;
            end else if (take && output_side) begin
                {change_out, sum[2*AVERAGE_LOG2-1:AVERAGE_LOG2]} <= level;
                count <= count + 1'b1;
            end else if (take) begin
                {change_in, sum[AVERAGE_LOG2-1:0]} <= level;
            end

            if (store) begin
                case (slot)
                    2'(SLOT_A): slot_a <= change_out;
                    2'(SLOT_B): slot_b <= change_out;
                    default:    slot_d <= change_out;
                endcase
            end

            case (pass)

                IDLE: begin
                    if (window_request) begin
                        pass <= LOWER;
                        fail <= 1'b0;
                    end else if (pair_request) begin
                        pass <= PRODUCT_AD;
                        fail <= 1'b0;
                    end
                end

                LOWER, UPPER, PRODUCT_AD, PRODUCT_BC, GUARD: begin
                    sum   <= last ? SUM_W'(0) : shifted;
                    count <= last ? '0 : count + 1'b1;

                    case (pass)
                        PRODUCT_AD: begin
                            slot_d <= {total[0], slot_d[11:1]};
                            if (last) begin
                                slot_a <= shifted[11:0];
                            end
                        end
                        PRODUCT_BC: begin
                            change_out <= {total[0], change_out[11:1]};
                            if (last) begin
                                slot_b <= shifted[11:0];
                            end
                        end
                        GUARD: begin
                            {slot_a, slot_d}     <= {1'b0, slot_a, slot_d[11:1]};
                            {slot_b, change_out} <= {1'b0, slot_b, change_out[11:1]};
                        end
                        default: begin
                        end
                    endcase

                    if (last) begin
                        case (pass)
                            LOWER:      pass <= UPPER;
                            PRODUCT_AD: pass <= PRODUCT_BC;
                            PRODUCT_BC: pass <= GUARD;
                            default:    pass <= DONE;
                        endcase
                        if (total < 0) begin
                            fail <= 1'b1;
                        end
                    end
                end

                DONE: begin
                    if (!window_request && !pair_request) begin
                        pass <= IDLE;
                    end
                end

                default: begin
                    pass <= IDLE;
                end

            endcase
        end
    end

endmodule
