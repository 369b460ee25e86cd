// I/Q modulator real-number model
`timescale 1ps / 1fs

module iqmod_model #(
    // Defaults are the typical corner's parameters from the model_params bench, without mismatch
    parameter real V_LSB_I    = 8.18e-3,     // open-circuit DAC step, V per LSB, differential
    parameter real V_OS_I     = 0.0,         // open-circuit DAC offset at code 63.5, V differential
    parameter real V_LSB_Q    = 8.18e-3,
    parameter real V_OS_Q     = 0.0,
    parameter real F_DAC_I    = 104e6,       // reconstruction pole of each DAC, Hz
    parameter real F_DAC_Q    = 104e6,
    parameter real K_I_RE     = 0.989,       // complex gain of the I commutator path against ideal +-1 commutation
    parameter real K_I_IM     = 0.0,
    parameter real K_Q_RE     = 0.989,       // same for Q, whose LO leads I's by 90 degrees
    parameter real K_Q_IM     = 0.0,
    parameter real CARRIER_RE = 0.20e-3,     // carrier phasor at the sum node before the sum pole, V peak differential
    parameter real CARRIER_IM = -0.24e-3,
    parameter real F_SUM      = 980e6,       // sum-node pole, Hz
    parameter real G_BUF      = 0.868,       // follower gain
    parameter real V_CM       = 0.84,        // output common mode, V
    parameter real STEP       = 156.25e-12,  // update step, s (1/8 of the 800 MHz CLK period)
    parameter real TRIM_I     = 0.511e-3,    // open-circuit DAC step per trim code, V differential (V_LSB/16)
    parameter real TRIM_Q     = 0.511e-3,
    parameter real DYN_I      = 0.0,         // dynamic offset per switched DAC unit, V*s
    parameter real DYN_Q      = 0.0,
    parameter real F_DET      = 50e6,        // pole after each detector mixer, Hz
    parameter real DET_ROT    = 0.6,         // lag of the detector's axes beyond the sum pole's, rad
    parameter real DET_GAIN   = 1.0,         // detector gain to the comparator input
    parameter real DET_OS_I   = 0.0,         // comparator offset, V at its input, the same with either CHOP
    parameter real DET_OS_Q   = 0.0
) (
    input  logic        clk,          // 800 MHz LO clock; the model divides it by two
    input  logic [10:0] i_sw,         // switch lines from iqmod_logic: [10:4] unary (16 LSB each), [3:0] binary
    input  logic [10:0] q_sw,
    input  logic [5:0]  trim_i,       // trim codes, two's complement
    input  logic [5:0]  trim_q,
    input  logic        sense_en,     // carrier detector enable
    input  logic        chop,         // detector LO polarity swap
    input  logic        az,           // comparator auto-zero
    input  logic        strobe,       // comparators decide on its rising edge
    output real         outp,
    output real         outn,
    output logic        dec_i = 1'b0, // comparator decisions, held while strobe is high
    output logic        dec_q = 1'b0
);

    localparam real PI = 3.14159265358979323846;
    localparam real STEP_PS = STEP * 1.0e12;

    // Take the per-step factors of the poles
    localparam real ALPHA_DAC_I = 1.0 - $exp(-2.0 * PI * F_DAC_I * STEP);
    localparam real ALPHA_DAC_Q = 1.0 - $exp(-2.0 * PI * F_DAC_Q * STEP);
    localparam real ALPHA_SUM   = 1.0 - $exp(-2.0 * PI * F_SUM * STEP);
    localparam real ALPHA_DET   = 1.0 - $exp(-2.0 * PI * F_DET * STEP);

    real lo_i = -1.0;
    real lo_q = 1.0;
    real code_i, code_q;
    real held_i, held_q;
    real v_i, v_q;
    real det_i = 0.0;
    real det_q = 0.0;
    real u, y;
    real not_a_number;
    bit  known = 1'b0;
    logic [10:0] last_i_sw, last_q_sw;
    real mixed_i, mixed_q;
    real seen_i, seen_q;
    real window_i = 0.0;
    real window_q = 0.0;
    int  window_steps = 0;

    // Count the code that a set of switch lines steers
    function automatic real steered(input logic [10:0] lines);
        return 16.0 * $countones(lines[10:4]) + lines[3:0];
    endfunction

    // Count the DAC units that change side between two sets of switch lines
    function automatic real switched(input logic [10:0] lines, input logic [10:0] previous);
        return steered(lines ^ previous);
    endfunction

    // Divide CLK by two
    // Q takes the inverse of I on falling edges, as the divider's second latch does, so Q leads I
    // by 90 degrees whichever CLK edge comes first.
    always @(posedge clk) lo_i = -lo_i;
    always @(negedge clk) lo_q = -lo_i;

    // Check the parameters and start unknown
    initial begin
        if (!(STEP > 0.0 && F_DAC_I > 0.0 && F_DAC_Q > 0.0 && F_SUM > 0.0 && F_DET > 0.0))
            $fatal(1, "iqmod_model: STEP and the pole frequencies must be positive");
        not_a_number = $bitstoreal(64'h7ff8_0000_0000_0000);
        outp = not_a_number;
        outn = not_a_number;
    end

    // Update half a step off the CLK grid
    // Each instant is taken from the step count, not added up, so that a STEP with no exact
    // femtosecond value does not drift against CLK.
    initial begin : update
        longint step_count;
        step_count = 0;
        forever begin
            #((step_count + 0.5) * STEP_PS - $realtime);

            // A real carries no X, so unknown switch lines make both outputs NaN until the lines are
            // known again. The states then restart settled at the new codes, as they would after reset.
            // Each bus is tested on its own because Icarus 13 gives 1 for $isunknown({i_sw, q_sw}).
            // The trim codes are treated as the switch lines are.
            if ($isunknown(i_sw) || $isunknown(q_sw) || $isunknown(trim_i) || $isunknown(trim_q)) begin
                if (known)
                    $warning("iqmod_model: unknown switch lines or trims at %.4f ns, outputs set to NaN",
                             $realtime / 1000.0);
                known = 1'b0;
                outp = not_a_number;
                outn = not_a_number;
            end else begin
                // Hold each DAC value with its trim
                code_i = steered(i_sw);
                code_q = steered(q_sw);
                held_i = V_LSB_I * (code_i - 63.5) + V_OS_I + TRIM_I * $signed(trim_i);
                held_q = V_LSB_Q * (code_q - 63.5) + V_OS_Q + TRIM_Q * $signed(trim_q);

                // Add the dynamic offset of the units that switched, for one step
                if (known) begin
                    held_i += DYN_I * switched(i_sw, last_i_sw) / STEP;
                    held_q += DYN_Q * switched(q_sw, last_q_sw) / STEP;
                end
                last_i_sw = i_sw;
                last_q_sw = q_sw;

                // Filter each DAC through its pole
                if (!known) begin
                    v_i = held_i;
                    v_q = held_q;
                end
                v_i += (held_i - v_i) * ALPHA_DAC_I;
                v_q += (held_q - v_q) * ALPHA_DAC_Q;

                // Commutate with complex gains, halve in the sum, add the carrier
                u = 0.5 * (v_i * (K_I_RE * lo_i + K_I_IM * lo_q) + v_q * (K_Q_RE * lo_q - K_Q_IM * lo_i))
                    + (PI / 4.0) * (CARRIER_RE * lo_i + CARRIER_IM * lo_q);

                // Filter through the sum-node pole
                if (!known)
                    y = u;
                y += (u - y) * ALPHA_SUM;
                known = 1'b1;

                // Drive both outputs through the follower
                outp = V_CM + G_BUF * y / 2.0;
                outn = V_CM - G_BUF * y / 2.0;
            end

            // Mix the output with each LO, filter, rotate, and add the comparator offsets
            if (sense_en === 1'b1 && known) begin
                mixed_i = (outp - outn) * lo_i * (chop ? -1.0 : 1.0);
                mixed_q = (outp - outn) * lo_q * (chop ? -1.0 : 1.0);
                det_i += (mixed_i - det_i) * ALPHA_DET;
                det_q += (mixed_q - det_q) * ALPHA_DET;
                seen_i = DET_GAIN * (det_i * $cos(DET_ROT) + det_q * $sin(DET_ROT)) + DET_OS_I;
                seen_q = DET_GAIN * (det_q * $cos(DET_ROT) - det_i * $sin(DET_ROT)) + DET_OS_Q;

                // Average over the window between auto-zero and strobe
                if (az !== 1'b0) begin
                    window_i = 0.0;
                    window_q = 0.0;
                    window_steps = 0;
                end else if (strobe === 1'b0) begin
                    window_i += seen_i;
                    window_q += seen_q;
                    window_steps++;
                end
            end else begin
                det_i = 0.0;
                det_q = 0.0;
                window_i = 0.0;
                window_q = 0.0;
                window_steps = 0;
            end
            step_count++;
        end
    end

    // Decide on the strobe's rising edge, hold while it is high
    // An empty window leaves each comparator with its present input.
    always @(posedge strobe) begin
        if (sense_en === 1'b1) begin
            dec_i = window_steps > 0 ? window_i > 0.0 : seen_i > 0.0;
            dec_q = window_steps > 0 ? window_q > 0.0 : seen_q > 0.0;
        end
    end
    always @(negedge strobe or negedge sense_en) begin
        dec_i = 1'b0;
        dec_q = 1'b0;
    end

endmodule
