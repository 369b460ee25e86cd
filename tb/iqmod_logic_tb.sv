// Switch logic testbench
`timescale 1ns / 1fs

module iqmod_logic_tb;

    logic        clk = 1'b0;
    logic        dclk = 1'b0;
    logic        rst_n;
    logic [6:0]  i_code;
    logic [6:0]  q_code;
    wire  [10:0] i_sw;
    wire  [10:0] q_sw;
    real         outp;
    real         outn;

    localparam real PI = 3.14159265358979323846;
    localparam real CARRIER_HZ = 400e6;
    localparam real BASEBAND_HZ = 12.5e6;
    localparam real SAMPLE_HZ = 100e6;
    localparam int  SETTLE_CODES = 8;
    localparam int  WINDOW_CODES = 16;

    // A balanced model puts the other sideband about 50 dB down, limited by the DAC hold image
    localparam real MIN_REJECTION_DB = 30.0;

    // The step samples fold LO harmonics 15 and 17 onto the sideband, which reads 1.3% above the
    // gain equation. A wrong 2/pi, sum halving or sum-node pole moves it by 10% or more.
    localparam real SIDEBAND_TOLERANCE = 0.025;

    integer failures = 0;
    integer reset_unknowns = 0;
    integer checks = 0;

    iqmod_logic dut (
        .dclk(dclk), .rst_n(rst_n), .i_code(i_code), .q_code(q_code),
        .i_sw(i_sw), .q_sw(q_sw)
    );

    iqmod_model model (
        .clk(clk), .i_sw(i_sw), .q_sw(q_sw), .outp(outp), .outn(outn)
    );

    // Run CLK from time 0
    // The nonblocking first edge reaches the model after its divider is waiting for it.
    initial begin
        clk <= 1'b1;
        forever #0.625 clk = ~clk;
    end

    // Rebuild the code that a set of switch lines steers to OUTP
    function automatic integer steered(input logic [10:0] lines);
        integer ones;
        ones = 0;
        for (int k = 4; k < 11; k++)
            ones += lines[k];
        return 16 * ones + lines[3:0];
    endfunction

    // Unary lines must switch on from U1 upwards
    function automatic bit thermometer(input logic [10:0] lines);
        for (int k = 5; k < 11; k++)
            if (lines[k] && !lines[k - 1])
                return 0;
        return 1;
    endfunction

    task automatic count_unknowns(input string when);
        for (int k = 0; k < 11; k++) begin
            if (i_sw[k] !== 1'b0 && i_sw[k] !== 1'b1) reset_unknowns++;
            if (q_sw[k] !== 1'b0 && q_sw[k] !== 1'b1) reset_unknowns++;
        end
        if (i_sw !== 11'b000_1111_0000 || q_sw !== 11'b000_1111_0000) begin
            $display("FAIL reset %s: i_sw=%b q_sw=%b", when, i_sw, q_sw);
            failures++;
        end
        if (outp != outp || outn != outn) begin
            $display("FAIL reset %s: model output unknown", when);
            reset_unknowns++;
        end
    endtask

    task automatic check(input logic [6:0] i_expect, input logic [6:0] q_expect);
        checks++;
        if ((^{i_sw, q_sw}) === 1'bx || steered(i_sw) != i_expect || steered(q_sw) != q_expect
                || !thermometer(i_sw) || !thermometer(q_sw)) begin
            $display("FAIL codes %0d %0d: i_sw=%b q_sw=%b", i_expect, q_expect, i_sw, q_sw);
            failures++;
        end
    endtask

    // Take codes on the rising edge, change them on the falling edge.
    // The check waits 4 ns because the kit's gate models add a unit delay per primitive.
    task automatic cycle(input logic [6:0] i_next, input logic [6:0] q_next);
        i_code = i_next;
        q_code = q_next;
        #5 dclk = 1'b1;
        #4 check(i_next, q_next);
        #1 dclk = 1'b0;
    endtask

    // Round tone code n, I the cosine and Q the sine times q_sign
    function automatic logic [6:0] tone_code(input int n, input bit quadrature, input int q_sign);
        real phase;
        phase = 2.0 * PI * n / 8.0 + PI / 8.0;
        if (quadrature)
            return 7'($rtoi($floor(63.5 + q_sign * 63.5 * $sin(phase) + 0.5)));
        return 7'($rtoi($floor(63.5 + 63.5 * $cos(phase) + 0.5)));
    endfunction

    // Take the fundamental of the rounded I codes, in LSB
    function automatic real code_fundamental();
        real re, im;
        re = 0.0;
        im = 0.0;
        for (int n = 0; n < 8; n++) begin
            re += (tone_code(n, 0, 1) - 63.5) * $cos(2.0 * PI * n / 8.0);
            im -= (tone_code(n, 0, 1) - 63.5) * $sin(2.0 * PI * n / 8.0);
        end
        return 2.0 / 8.0 * $sqrt(re * re + im * im);
    endfunction

    // Predict the sideband from the model's own parameters
    // Each path's gain is K * V_LSB * H_dac at the baseband frequency, or at minus it where the
    // sideband falls below the carrier. The two paths add on the wanted side.
    function automatic real expected_sideband(input int q_sign);
        real x_i, x_q, i_re, i_im, q_re, q_im, sinc, h_sum;
        x_i = q_sign * BASEBAND_HZ / model.F_DAC_I;
        x_q = q_sign * BASEBAND_HZ / model.F_DAC_Q;
        i_re = model.V_LSB_I * (model.K_I_RE + model.K_I_IM * x_i) / (1.0 + x_i * x_i);
        i_im = model.V_LSB_I * (model.K_I_IM - model.K_I_RE * x_i) / (1.0 + x_i * x_i);
        q_re = model.V_LSB_Q * (model.K_Q_RE + model.K_Q_IM * x_q) / (1.0 + x_q * x_q);
        q_im = model.V_LSB_Q * (model.K_Q_IM - model.K_Q_RE * x_q) / (1.0 + x_q * x_q);
        sinc = $sin(PI * BASEBAND_HZ / SAMPLE_HZ) / (PI * BASEBAND_HZ / SAMPLE_HZ);
        h_sum = 1.0 / $sqrt(1.0 + ((CARRIER_HZ + q_sign * BASEBAND_HZ) / model.F_SUM) ** 2);
        return model.G_BUF * h_sum * 0.5 * (4.0 / PI) * code_fundamental() * sinc
            * $sqrt((i_re + q_re) ** 2 + (i_im + q_im) ** 2) / 2.0;
    endfunction

    // Play the tone through the model and check its sideband
    // Codes start on a falling DCLK slot, 312.5 ps after a CLK rising edge plus 5 ns, as in the
    // transistor benches. The output is read on the STEP grid, between the model's updates.
    task automatic check_sideband(input int q_sign);
        real step_ns, upper_re, upper_im, lower_re, lower_im, upper, lower, wanted, unwanted, expected;
        real value, rejection_db, slot_ns;
        int samples;
        string sign;

        // Wait for the next falling DCLK slot
        slot_ns = $realtime - 10.0 * $floor($realtime / 10.0);
        #(slot_ns <= 5.3125 ? 5.3125 - slot_ns : 15.3125 - slot_ns);

        // Clear the DFT sums
        step_ns = model.STEP * 1.0e9;
        samples = $rtoi(WINDOW_CODES * 10.0 / step_ns + 0.5);
        upper_re = 0.0;
        upper_im = 0.0;
        lower_re = 0.0;
        lower_im = 0.0;

        // Play the codes and take single-bin DFTs over whole periods after settling
        fork
            for (int n = 0; n < SETTLE_CODES + WINDOW_CODES; n++)
                cycle(tone_code(n, 0, 1), tone_code(n, 1, q_sign));
            begin
                #(SETTLE_CODES * 10.0);
                for (int k = 0; k < samples; k++) begin
                    value = outp - outn;
                    upper_re += value * $cos(2.0 * PI * (CARRIER_HZ + BASEBAND_HZ) * k * step_ns * 1.0e-9);
                    upper_im -= value * $sin(2.0 * PI * (CARRIER_HZ + BASEBAND_HZ) * k * step_ns * 1.0e-9);
                    lower_re += value * $cos(2.0 * PI * (CARRIER_HZ - BASEBAND_HZ) * k * step_ns * 1.0e-9);
                    lower_im -= value * $sin(2.0 * PI * (CARRIER_HZ - BASEBAND_HZ) * k * step_ns * 1.0e-9);
                    #(step_ns);
                end
            end
        join

        // Compare with the gain equation
        upper = 2.0 / samples * $sqrt(upper_re ** 2 + upper_im ** 2);
        lower = 2.0 / samples * $sqrt(lower_re ** 2 + lower_im ** 2);
        wanted = q_sign > 0 ? upper : lower;
        unwanted = q_sign > 0 ? lower : upper;
        expected = expected_sideband(q_sign);
        rejection_db = 20.0 * $log10(wanted / unwanted);
        sign = q_sign > 0 ? "+" : "-";
        $display("sideband Q = %0ssine: 412.5 MHz %.3f mV, 387.5 MHz %.3f mV, expected %.3f mV (%+.2f%%)",
                 sign, 1e3 * upper, 1e3 * lower, 1e3 * expected, 100.0 * (wanted / expected - 1.0));

        // Check the side, then the level
        // Each test is written so that a NaN output fails it.
        if (!(rejection_db >= MIN_REJECTION_DB)) begin
            $display("FAIL sideband Q = %0ssine: wanted side %.1f dB over the other", sign, rejection_db);
            failures++;
        end
        if (!(wanted >= (1.0 - SIDEBAND_TOLERANCE) * expected
                && wanted <= (1.0 + SIDEBAND_TOLERANCE) * expected)) begin
            $display("FAIL sideband Q = %0ssine: %.3f mV against %.3f mV from the gain equation",
                     sign, 1e3 * wanted, 1e3 * expected);
            failures++;
        end
    endtask

    initial begin
        // Reset with unknown codes and no clock
        rst_n = 1'b0;
        i_code = 7'bx;
        q_code = 7'bx;
        #4 count_unknowns("without clock");

        // Clock through reset with unknown codes
        repeat (3) begin
            #5 dclk = 1'b1;
            #5 dclk = 1'b0;
        end
        count_unknowns("with clock");
        $display("reset checks done, %0d unknown outputs", reset_unknowns);

        // Walk every code on I against its complement on Q
        #2 rst_n = 1'b1;
        for (int code = 0; code < 128; code++)
            cycle(code[6:0], 7'(127 - code));

        // Play the full-scale tone with Q leading, then lagging
        check_sideband(1);
        check_sideband(-1);

        // Reset in mid-stream returns to mid-scale
        #2 rst_n = 1'b0;
        #4 count_unknowns("in mid-stream");

        $display("%0d code checks", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
