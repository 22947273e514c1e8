// ==============================================================================
// selftest_models.svh  Detector and ADC models of the sequencer testbenches
// ==============================================================================
// The including testbench declares the sequencer's ports and a wire biased,
// high while the detectors have their bias and TEST.

// ==============================================================================
// Timing
// ==============================================================================
localparam real CLOCK_NS = 50.0;
localparam real TAU_NS   = 8.9;     // loaded DET time constant, slow_cold, 1 pF
localparam real START_NS = 160.0;   // detector start after TEST rises, typical
localparam int  STEPS    = 6;
localparam int  GOOD     = 0;       // case kinds of selftest_cases.svh
localparam int  FAULT    = 1;
localparam int  EDGE     = 2;
localparam int  LIMIT    = 3;

// ==============================================================================
// Steps
// ==============================================================================
// The four bands in their own states, then the 2.3 GHz state at the
// 2.5 GHz tone and the 2.5 GHz state at the 2.3 GHz tone
logic [2:0] step_state [0:STEPS-1] = '{3'b111, 3'b011, 3'b001, 3'b000, 3'b111, 3'b011};
int         step_tone  [0:STEPS-1] = '{0, 1, 2, 3, 1, 0};

function automatic int step_of(input logic [2:0] state, input int tone);
    for (int step = 0; step < STEPS; step++) begin
        if (step_state[step] === state && step_tone[step] == tone) begin
            return step;
        end
    end
    return -1;
endfunction

// ==============================================================================
// Case levels
// ==============================================================================
real vdd = 1.2;
real off_level [0:1];               // DET level with the tone off, input and output pin
real on_level  [0:STEPS-1][0:1];    // DET level with the tone on, per step and pin
int  model_epoch = 0;

// Levels in the middle of a code, so each change is a whole number of codes
function automatic real code_level(input int code);
    return (code + 0.5) * vdd / 4096.0;
endfunction

// ==============================================================================
// Amplifier and detectors
// ==============================================================================
// Without bias or TEST the DET pin is not driven, and its 1 pF load holds
// the last level whatever the tone does. A state and tone that the case
// lists no reading for leaves the pins at their tone-off levels.
bit  tone_on = 1'b0;
int  tone_band = 0;
real segment_time   [0:1] = '{0.0, 0.0};
real segment_level  [0:1] = '{0.0, 0.0};
real segment_target [0:1] = '{0.0, 0.0};
bit  segment_driven [0:1] = '{1'b0, 1'b0};

wire detecting;
assign #(START_NS, 0.0) detecting = biased;

function automatic real det_voltage(input int pin);
    if (!segment_driven[pin]) begin
        return segment_level[pin];
    end
    return segment_target[pin]
         + (segment_level[pin] - segment_target[pin]) * $exp(-($realtime - segment_time[pin]) / TAU_NS);
endfunction

always @(detecting or tone_on or tone_band or en or model_epoch) begin
    real now_level;
    int  step;
    step = step_of(en, tone_band);
    for (int pin = 0; pin < 2; pin++) begin
        now_level           = det_voltage(pin);
        segment_time[pin]   = $realtime;
        segment_level[pin]  = now_level;
        segment_driven[pin] = detecting;
        segment_target[pin] = off_level[pin];
        if (tone_on && step >= 0) begin
            segment_target[pin] = on_level[step][pin];
        end
    end
end

// ==============================================================================
// ADC
// ==============================================================================
// 12 bits over 0 to VDD
function automatic int adc_code(input real level);
    real codes;
    codes = level / vdd * 4096.0;
    if (codes <= 0.0) begin
        return 0;
    end
    if (codes >= 4095.0) begin
        return 4095;
    end
    return $rtoi(codes);
endfunction
