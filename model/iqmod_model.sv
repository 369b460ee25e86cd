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
    parameter real STEP       = 156.25e-12   // update step, s (1/8 of the 800 MHz CLK period)
) (
    input  logic        clk,          // 800 MHz LO clock; the model divides it by two
    input  logic [10:0] i_sw,         // switch lines from iqmod_logic: [10:4] unary (16 LSB each), [3:0] binary
    input  logic [10:0] q_sw,
    output real         outp,
    output real         outn
);

    localparam real PI = 3.14159265358979323846;
    localparam real STEP_PS = STEP * 1.0e12;

    // Take the per-step factors of the poles
    localparam real ALPHA_DAC_I = 1.0 - $exp(-2.0 * PI * F_DAC_I * STEP);
    localparam real ALPHA_DAC_Q = 1.0 - $exp(-2.0 * PI * F_DAC_Q * STEP);
    localparam real ALPHA_SUM   = 1.0 - $exp(-2.0 * PI * F_SUM * STEP);

    real lo_i = -1.0;
    real lo_q = 1.0;
    real code_i, code_q;
    real held_i, held_q;
    real v_i, v_q;
    real u, y;
    real not_a_number;
    bit  known = 1'b0;

    // Count the code that a set of switch lines steers
    function automatic real steered(input logic [10:0] lines);
        return 16.0 * $countones(lines[10:4]) + lines[3:0];
    endfunction

    // Divide CLK by two
    // Q takes the inverse of I on falling edges, as the divider's second latch does, so Q leads I
    // by 90 degrees whichever CLK edge comes first.
    always @(posedge clk) lo_i = -lo_i;
    always @(negedge clk) lo_q = -lo_i;

    // Check the parameters and start unknown
    initial begin
        if (!(STEP > 0.0 && F_DAC_I > 0.0 && F_DAC_Q > 0.0 && F_SUM > 0.0))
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
            if ($isunknown(i_sw) || $isunknown(q_sw)) begin
                if (known)
                    $warning("iqmod_model: unknown switch lines at %.4f ns, outputs set to NaN", $realtime / 1000.0);
                known = 1'b0;
                outp = not_a_number;
                outn = not_a_number;
            end else begin
                // Hold each DAC value
                code_i = steered(i_sw);
                code_q = steered(q_sw);
                held_i = V_LSB_I * (code_i - 63.5) + V_OS_I;
                held_q = V_LSB_Q * (code_q - 63.5) + V_OS_Q;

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
            step_count++;
        end
    end

endmodule
