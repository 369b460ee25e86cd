// Switch logic testbench
`timescale 1ns / 1fs

package iqmod_tone;

    localparam real PI = 3.14159265358979323846;

    // Round tone code n, I the cosine and Q the sine times q_sign
    function automatic logic [6:0] tone_code(input int n, input bit quadrature, input int q_sign);
        real phase;
        phase = 2.0 * PI * n / 8.0 + PI / 8.0;
        if (quadrature)
            return 7'($rtoi($floor(63.5 + q_sign * 63.5 * $sin(phase) + 0.5)));
        return 7'($rtoi($floor(63.5 + 63.5 * $cos(phase) + 0.5)));
    endfunction

endpackage


// One calibration of its own logic and model
// The pins play the full-scale tone throughout, so a calibration that takes them converges to the
// wrong trims. After CAL_DONE the tone plays and the residual carrier is read against the sideband.
module iqmod_cal_case #(
    parameter string NAME     = "",
    parameter real   V_OS_I   = 0.0,
    parameter real   V_OS_Q   = 0.0,
    parameter real   CARRIER_RE = 0.0,
    parameter real   CARRIER_IM = 0.0,
    parameter real   DET_ROT  = 0.6,
    parameter real   DET_OS_I = 0.0,
    parameter real   DET_OS_Q = 0.0
) (
    input  logic clk,
    output bit   finished,
    output int   failures
);
    import iqmod_tone::*;

    localparam int  CAL_LIMIT = 2000;
    localparam int  SETTLE_CODES = 8;
    localparam int  WINDOW_CODES = 16;
    localparam real MAX_CARRIER_DBC = -50.0;

    logic        dclk = 1'b0;
    logic        rst_n;
    logic        cal = 1'b0;
    logic [6:0]  i_code;
    logic [6:0]  q_code;
    wire  [10:0] i_sw, q_sw;
    wire  [5:0]  trim_i, trim_q;
    wire         cal_done, sense_en, chop, az, strobe, dec_i, dec_q;
    real         outp, outn;
    int          n = 0;

    iqmod_logic dut (
        .dclk(dclk), .rst_n(rst_n), .i_code(i_code), .q_code(q_code), .i_sw(i_sw), .q_sw(q_sw),
        .cal(cal), .sb(1'b0), .dec_i(dec_i), .dec_q(dec_q), .cal_done(cal_done), .trim_i(trim_i),
        .trim_q(trim_q), .sense_en(sense_en), .sense_chop(chop), .sense_az(az), .sense_strobe(strobe)
    );

    iqmod_model #(
        .V_OS_I(V_OS_I), .V_OS_Q(V_OS_Q), .CARRIER_RE(CARRIER_RE), .CARRIER_IM(CARRIER_IM),
        .DET_ROT(DET_ROT), .DET_OS_I(DET_OS_I), .DET_OS_Q(DET_OS_Q)
    ) model (
        .clk(clk), .i_sw(i_sw), .q_sw(q_sw), .trim_i(trim_i), .trim_q(trim_q), .sense_en(sense_en),
        .chop(chop), .az(az), .strobe(strobe), .outp(outp), .outn(outn), .dec_i(dec_i), .dec_q(dec_q)
    );

    // Run DCLK 312.5 ps after a CLK rising edge and play the tone on the pins
    initial begin
        #0.3125;
        forever begin
            dclk = 1'b1;
            #5 dclk = 1'b0;
            n++;
            i_code = tone_code(n, 0, 1);
            q_code = tone_code(n, 1, 1);
            #5;
        end
    end

    initial begin : run
        int periods;
        real step_ns, carrier_re, carrier_im, wanted_re, wanted_im, value, carrier_dbc;
        int samples;

        // Reset, then raise CAL on a falling DCLK edge
        failures = 0;
        finished = 1'b0;
        rst_n <= 1'b0;
        i_code = tone_code(0, 0, 1);
        q_code = tone_code(0, 1, 1);
        #0.15 rst_n = 1'b1;
        repeat (3) @(negedge dclk);
        cal = 1'b1;

        // Wait for CAL_DONE
        periods = 0;
        while (periods < CAL_LIMIT && cal_done !== 1'b1) begin
            @(posedge dclk);
            periods++;
            if (periods == 4)
                cal = 1'b0;
            #4;
        end
        if (cal_done !== 1'b1) begin
            $display("FAIL calibration %s: no CAL_DONE in %0d DCLK periods", NAME, CAL_LIMIT);
            failures++;
            finished = 1'b1;
            disable run;
        end

        // Play the tone and take single-bin DFTs at the carrier and the wanted sideband
        @(negedge dclk);
        #(SETTLE_CODES * 10.0);
        step_ns = model.STEP * 1.0e9;
        samples = $rtoi(WINDOW_CODES * 10.0 / step_ns + 0.5);
        carrier_re = 0.0;
        carrier_im = 0.0;
        wanted_re = 0.0;
        wanted_im = 0.0;
        for (int k = 0; k < samples; k++) begin
            value = outp - outn;
            carrier_re += value * $cos(2.0 * PI * 400e6 * k * step_ns * 1.0e-9);
            carrier_im -= value * $sin(2.0 * PI * 400e6 * k * step_ns * 1.0e-9);
            wanted_re += value * $cos(2.0 * PI * 412.5e6 * k * step_ns * 1.0e-9);
            wanted_im -= value * $sin(2.0 * PI * 412.5e6 * k * step_ns * 1.0e-9);
            #(step_ns);
        end
        carrier_dbc = 10.0 * $log10((carrier_re ** 2 + carrier_im ** 2) / (wanted_re ** 2 + wanted_im ** 2));
        $display("calibration %s: trims %0d and %0d after %0d DCLK periods, carrier %.1f dBc",
                 NAME, $signed(trim_i), $signed(trim_q), periods, carrier_dbc);

        // Each test is written so that a NaN output fails it
        if (!(carrier_dbc <= MAX_CARRIER_DBC)) begin
            $display("FAIL calibration %s: carrier %.1f dBc after calibration", NAME, carrier_dbc);
            failures++;
        end

        // Stop the model's updates, which would otherwise run until the bench ends
        disable model.update;
        finished = 1'b1;
    end

endmodule


module iqmod_logic_tb;
    import iqmod_tone::*;

    logic        clk = 1'b0;
    logic        dclk = 1'b0;
    logic        rst_n;
    logic [6:0]  i_code;
    logic [6:0]  q_code;
    logic        cal;
    logic        sb;
    wire  [10:0] i_sw;
    wire  [10:0] q_sw;
    wire  [5:0]  trim_i, trim_q;
    wire         cal_done, sense_en, chop, az, strobe, dec_i, dec_q;
    real         outp;
    real         outn;

    localparam int  CAL_LIMIT = 2000;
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
        .dclk(dclk), .rst_n(rst_n), .i_code(i_code), .q_code(q_code), .i_sw(i_sw), .q_sw(q_sw),
        .cal(cal), .sb(sb), .dec_i(dec_i), .dec_q(dec_q), .cal_done(cal_done), .trim_i(trim_i),
        .trim_q(trim_q), .sense_en(sense_en), .sense_chop(chop), .sense_az(az), .sense_strobe(strobe)
    );

    iqmod_model model (
        .clk(clk), .i_sw(i_sw), .q_sw(q_sw), .trim_i(trim_i), .trim_q(trim_q), .sense_en(sense_en),
        .chop(chop), .az(az), .strobe(strobe), .outp(outp), .outn(outn), .dec_i(dec_i), .dec_q(dec_q)
    );

    // Calibrations of models with carriers of 0.8 LSB in four directions
    // DET_ROT adds to the lag of the model's own sum pole, about 10 degrees, so the detector's axes
    // lag the trims' by about 40 and 50 degrees here.
    localparam real CASE_LSB = 0.8 * 8.18e-3;
    localparam int  CASES = 4;
    bit cases_finished [CASES];
    int case_failures [CASES];

    iqmod_cal_case #(.NAME("I at 30 deg"), .V_OS_I(CASE_LSB), .DET_ROT(0.5236)) case_i (
        .clk(clk), .finished(cases_finished[0]), .failures(case_failures[0]));
    iqmod_cal_case #(.NAME("115 deg at 40 deg"), .V_OS_I(CASE_LSB * -0.4226), .V_OS_Q(CASE_LSB * 0.9063),
                     .DET_ROT(0.6981)) case_diagonal (
        .clk(clk), .finished(cases_finished[1]), .failures(case_failures[1]));
    iqmod_cal_case #(.NAME("-Q at 40 deg with offsets"), .V_OS_Q(-CASE_LSB), .DET_ROT(0.6981),
                     .DET_OS_I(0.2e-3), .DET_OS_Q(-0.2e-3)) case_offset (
        .clk(clk), .finished(cases_finished[2]), .failures(case_failures[2]));
    iqmod_cal_case #(.NAME("sum-node carrier at 30 deg with offset"), .CARRIER_RE(-0.00331),
                     .CARRIER_IM(-0.00331), .DET_ROT(0.5236), .DET_OS_Q(0.25e-3)) case_carrier (
        .clk(clk), .finished(cases_finished[3]), .failures(case_failures[3]));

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
        logic [20:0] calibration;
        for (int k = 0; k < 11; k++) begin
            if (i_sw[k] !== 1'b0 && i_sw[k] !== 1'b1) reset_unknowns++;
            if (q_sw[k] !== 1'b0 && q_sw[k] !== 1'b1) reset_unknowns++;
        end
        calibration = {cal_done, trim_i, trim_q, sense_en, chop, az, strobe, dec_i, dec_q};
        for (int k = 0; k < 21; k++)
            if (calibration[k] !== 1'b0 && calibration[k] !== 1'b1) reset_unknowns++;
        if (i_sw !== 11'b000_1111_0000 || q_sw !== 11'b000_1111_0000) begin
            $display("FAIL reset %s: i_sw=%b q_sw=%b", when, i_sw, q_sw);
            failures++;
        end
        if (cal_done !== 1'b0 || trim_i !== 6'd0 || trim_q !== 6'd0 || sense_en !== 1'b0) begin
            $display("FAIL reset %s: cal_done=%b trim_i=%b trim_q=%b sense_en=%b", when, cal_done, trim_i,
                     trim_q, sense_en);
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
    task automatic cycle(input logic [6:0] i_next, input logic [6:0] q_next, input bit lower_sideband = 1'b0);
        i_code = i_next;
        q_code = q_next;
        sb = lower_sideband;
        #5 dclk = 1'b1;
        #4 check(i_next, lower_sideband ? 7'(127 - q_next) : q_next);
        #1 dclk = 1'b0;
    endtask

    // Calibrate and check every period against the comparison sequence
    // CAL rises on a falling DCLK edge and the logic takes it on the third rising edge, which starts
    // period 0 of the first comparison. The switch registers take the pins' codes on that edge and 63
    // and 64 from the next. The pins carry random codes, which must have no effect after that. With
    // interrupt_at above zero the task returns at that period with CAL high again, or with RST_N low
    // when reset_instead is set.
    task automatic calibrate(input string name, input int interrupt_at, input bit reset_instead,
                             output int periods);
        int since_start;
        int errors;
        int last_code;
        logic [5:0] last_i, last_q;

        cal = 1'b1;
        periods = 0;
        since_start = -1;
        errors = 0;
        last_code = -1;
        while (periods < CAL_LIMIT && errors < 5) begin
            i_code = 7'($urandom);
            q_code = 7'($urandom);
            last_i = trim_i;
            last_q = trim_q;
            #5 dclk = 1'b1;
            periods++;
            #4;
            if (periods == 4)
                cal = 1'b0;
            if (periods == 3)
                since_start = 0;
            else if (since_start >= 0)
                since_start++;

            // CAL_DONE stays low from the start until the last decision
            if (since_start >= 0 && cal_done !== 1'b0 && since_start < 16 * 24) begin
                $display("FAIL calibration %s: cal_done=%b %0d periods after the start", name, cal_done,
                         since_start);
                errors++;
            end
            if (since_start >= 0 && cal_done === 1'b1)
                break;

            // Sequence, trims and codes of each period
            if (since_start >= 0) begin
                if (sense_en !== 1'b1 || az !== (since_start % 12 < 8) || strobe !== (since_start % 12 == 10)
                        || chop !== ((since_start / 12) % 2 == 1)) begin
                    $display("FAIL calibration %s: period %0d, sense_en=%b chop=%b az=%b strobe=%b", name,
                             since_start, sense_en, chop, az, strobe);
                    errors++;
                end
                if (since_start % 12 != 0 && (trim_i !== last_i || trim_q !== last_q)) begin
                    $display("FAIL calibration %s: trims changed in period %0d of a comparison", name,
                             since_start % 12);
                    errors++;
                end
                if (since_start == 0 && (trim_i !== 6'd0 || trim_q !== 6'd0)) begin
                    $display("FAIL calibration %s: trims %b %b at the start", name, trim_i, trim_q);
                    errors++;
                end
                if (since_start > 0 && ((^{i_sw, q_sw}) === 1'bx || steered(i_sw) != steered(q_sw)
                        || steered(i_sw) == last_code || (steered(i_sw) != 63 && steered(i_sw) != 64)
                        || !thermometer(i_sw) || !thermometer(q_sw))) begin
                    $display("FAIL calibration %s: period %0d takes i_sw=%b q_sw=%b", name, since_start,
                             i_sw, q_sw);
                    errors++;
                end
                last_code = steered(i_sw);
            end
            if (periods == interrupt_at) begin
                #1 dclk = 1'b0;
                if (reset_instead)
                    rst_n = 1'b0;
                else
                    cal = 1'b1;
                failures += errors;
                return;
            end
            #1 dclk = 1'b0;
        end
        #1 dclk = 1'b0;
        if (cal_done !== 1'b1) begin
            $display("FAIL calibration %s: no CAL_DONE after %0d DCLK periods", name, periods);
            errors++;
        end
        $display("calibration %s: trims %0d and %0d after %0d DCLK periods", name, $signed(trim_i),
                 $signed(trim_q), periods);
        failures += errors;
    endtask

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
    // With SB high the logic inverts the Q codes, which moves the wanted sideband to the other side.
    task automatic check_sideband(input int q_sign, input bit lower_sideband);
        real step_ns, upper_re, upper_im, lower_re, lower_im, upper, lower, wanted, unwanted, expected;
        real value, rejection_db, slot_ns;
        int samples;
        int side;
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
                cycle(tone_code(n, 0, 1), tone_code(n, 1, q_sign), lower_sideband);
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
        side = lower_sideband ? -q_sign : q_sign;
        wanted = side > 0 ? upper : lower;
        unwanted = side > 0 ? lower : upper;
        expected = expected_sideband(side);
        rejection_db = 20.0 * $log10(wanted / unwanted);
        sign = {q_sign > 0 ? "+" : "-", lower_sideband ? "sine, SB high" : "sine"};
        $display("sideband Q = %0s: 412.5 MHz %.3f mV, 387.5 MHz %.3f mV, expected %.3f mV (%+.2f%%)",
                 sign, 1e3 * upper, 1e3 * lower, 1e3 * expected, 100.0 * (wanted / expected - 1.0));

        // Check the side, then the level
        // Each test is written so that a NaN output fails it.
        if (!(rejection_db >= MIN_REJECTION_DB)) begin
            $display("FAIL sideband Q = %0s: wanted side %.1f dB over the other", sign, rejection_db);
            failures++;
        end
        if (!(wanted >= (1.0 - SIDEBAND_TOLERANCE) * expected
                && wanted <= (1.0 + SIDEBAND_TOLERANCE) * expected)) begin
            $display("FAIL sideband Q = %0s: %.3f mV against %.3f mV from the gain equation",
                     sign, 1e3 * wanted, 1e3 * expected);
            failures++;
        end
    endtask

    initial begin
        int periods;
        logic [5:0] held_i, held_q;

        // Reset with unknown inputs and no clock
        rst_n = 1'b0;
        i_code = 7'bx;
        q_code = 7'bx;
        cal = 1'bx;
        sb = 1'bx;
        #4 count_unknowns("without clock");

        // Clock through reset with unknown codes
        repeat (3) begin
            #5 dclk = 1'b1;
            #5 dclk = 1'b0;
        end
        count_unknowns("with clock");
        $display("reset checks done, %0d unknown outputs", reset_unknowns);

        // Walk every code on I against its complement on Q, then against other codes with SB high
        cal = 1'b0;
        sb = 1'b0;
        #2 rst_n = 1'b1;
        for (int code = 0; code < 128; code++)
            cycle(code[6:0], 7'(127 - code));
        for (int code = 0; code < 128; code++)
            cycle(code[6:0], 7'(code * 5), 1'b1);

        // Play the full-scale tone with Q leading, then lagging, then leading with SB high
        check_sideband(1, 1'b0);
        check_sideband(-1, 1'b0);
        check_sideband(1, 1'b1);

        // Calibrate, then check that the trims hold while the pins' codes pass again
        calibrate("from reset", 0, 1'b0, periods);
        held_i = trim_i;
        held_q = trim_q;
        for (int code = 0; code < 24; code++)
            cycle(7'(code * 5), 7'(127 - code * 3));
        if (trim_i !== held_i || trim_q !== held_q || cal_done !== 1'b1 || sense_en !== 1'b0) begin
            $display("FAIL after calibration: trims %b %b, cal_done=%b sense_en=%b", trim_i, trim_q,
                     cal_done, sense_en);
            failures++;
        end

        // A CAL edge in a calibration starts it again from zero trims
        calibrate("restarted", 60, 1'b0, periods);
        calibrate("after restart", 0, 1'b0, periods);

        // Reset in a calibration clears the trims and gives the pins back their codes
        calibrate("reset", 60, 1'b1, periods);
        #4 count_unknowns("in a calibration");
        cal = 1'b0;
        #2 rst_n = 1'b1;
        for (int code = 0; code < 16; code++)
            cycle(7'(code * 7), 7'(code * 2));
        $display("calibration checks done");

        // Reset in mid-stream returns to mid-scale
        #2 rst_n = 1'b0;
        #4 count_unknowns("in mid-stream");

        // Add the calibrations of the other models
        for (int k = 0; k < CASES; k++) begin
            wait (cases_finished[k]);
            failures += case_failures[k];
        end

        $display("%0d code checks", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
