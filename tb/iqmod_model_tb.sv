// Model stimulus testbench
`timescale 1ps / 1fs

module iqmod_model_tb #(
    parameter real V_LSB_I = 8.18e-3,
    parameter real V_OS_I  = 0.0,
    parameter real V_LSB_Q = 8.18e-3,
    parameter real V_OS_Q  = 0.0,
    parameter real F_DAC_I = 104e6,
    parameter real F_DAC_Q = 104e6,
    parameter real K_I_RE  = 0.989,
    parameter real K_I_IM  = 0.0,
    parameter real K_Q_RE  = 0.989,
    parameter real K_Q_IM  = 0.0,
    parameter real CARRIER_RE = 0.20e-3,
    parameter real CARRIER_IM = -0.24e-3,
    parameter real F_SUM   = 980e6,
    parameter real G_BUF   = 0.868,
    parameter real V_CM    = 0.84,
    parameter real STEP    = 156.25e-12,
    parameter real TRIM_I  = 0.511e-3,
    parameter real TRIM_Q  = 0.511e-3,
    parameter real DYN_I   = 0.0,
    parameter real DYN_Q   = 0.0,
    parameter real F_DET   = 50e6,
    parameter real DET_ROT = 0.6,
    parameter real DET_GAIN = 1.0,
    parameter real DET_OS_I = 0.0,
    parameter real DET_OS_Q = 0.0
);

    localparam real CLK_HALF_PS = 625.0;
    localparam real DCLK_PERIOD_PS = 10000.0;
    localparam real DCLK_DELAY_PS = 312.5;
    localparam real STEP_PS = STEP * 1.0e12;
    localparam int  CAL_LIMIT = 2000;

    logic        clk = 1'b0;
    logic        dclk = 1'b0;
    logic        rst_n = 1'b1;
    logic [6:0]  i_code = 7'd0;
    logic [6:0]  q_code = 7'd0;
    logic        cal = 1'b0;
    logic        sb = 1'b0;
    wire  [10:0] i_sw;
    wire  [10:0] q_sw;
    wire  [5:0]  trim_i;
    wire  [5:0]  trim_q;
    wire         cal_done, sense_en, chop, az, strobe, dec_i, dec_q;
    real         outp;
    real         outn;

    integer codes_i[$];
    integer codes_q[$];
    string  codes_path;
    string  record_path;
    longint steps;
    bit     calibrate;
    real    start_ps = 0.0;
    bit     codes_started = 1'b0;

    iqmod_logic logic_block (
        .dclk(dclk), .rst_n(rst_n), .i_code(i_code), .q_code(q_code),
        .i_sw(i_sw), .q_sw(q_sw), .cal(cal), .sb(sb), .dec_i(dec_i), .dec_q(dec_q),
        .cal_done(cal_done), .trim_i(trim_i), .trim_q(trim_q), .sense_en(sense_en),
        .sense_chop(chop), .sense_az(az), .sense_strobe(strobe)
    );

    iqmod_model #(
        .V_LSB_I(V_LSB_I), .V_OS_I(V_OS_I), .V_LSB_Q(V_LSB_Q), .V_OS_Q(V_OS_Q),
        .F_DAC_I(F_DAC_I), .F_DAC_Q(F_DAC_Q),
        .K_I_RE(K_I_RE), .K_I_IM(K_I_IM), .K_Q_RE(K_Q_RE), .K_Q_IM(K_Q_IM),
        .CARRIER_RE(CARRIER_RE), .CARRIER_IM(CARRIER_IM),
        .F_SUM(F_SUM), .G_BUF(G_BUF), .V_CM(V_CM), .STEP(STEP),
        .TRIM_I(TRIM_I), .TRIM_Q(TRIM_Q), .DYN_I(DYN_I), .DYN_Q(DYN_Q),
        .F_DET(F_DET), .DET_ROT(DET_ROT), .DET_GAIN(DET_GAIN), .DET_OS_I(DET_OS_I), .DET_OS_Q(DET_OS_Q)
    ) model (
        .clk(clk), .i_sw(i_sw), .q_sw(q_sw), .trim_i(trim_i), .trim_q(trim_q),
        .sense_en(sense_en), .chop(chop), .az(az), .strobe(strobe),
        .outp(outp), .outn(outn), .dec_i(dec_i), .dec_q(dec_q)
    );

    // Read the run settings and the code list
    initial begin : read_codes
        integer file;
        integer count;
        integer code_i;
        integer code_q;
        integer line;

        if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("record=%s", record_path)
                || !$value$plusargs("steps=%d", steps))
            $fatal(1, "iqmod_model_tb: needs +codes=FILE +record=FILE +steps=N");
        calibrate = $test$plusargs("cal");
        sb = $test$plusargs("sb");
        file = $fopen(codes_path, "r");
        if (file == 0)
            $fatal(1, "iqmod_model_tb: cannot open %s", codes_path);
        line = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%d %d\n", code_i, code_q);
            line++;
            if (count == -1)
                break;
            if (count != 2 || code_i < 0 || code_i > 127 || code_q < 0 || code_q > 127)
                $fatal(1, "iqmod_model_tb: %s line %0d is not a pair of codes 0 to 127", codes_path, line);
            codes_i.push_back(code_i);
            codes_q.push_back(code_q);
        end
        $fclose(file);
        if (codes_i.size() == 0)
            $fatal(1, "iqmod_model_tb: %s holds no codes", codes_path);
        $display("iqmod_model_tb: %0d codes, %0d steps", codes_i.size(), steps);
    end

    // Start CLK and reset at time 0
    // Nonblocking assignments let every process reach its event control before the first edges, and
    // reset falls from 1 so that a two-state simulator sees the edge too.
    initial begin
        rst_n <= 1'b0;
        clk <= 1'b1;
        forever #(CLK_HALF_PS) clk = ~clk;
    end

    // Release reset before the first DCLK edge
    initial #(DCLK_DELAY_PS / 2.0) rst_n = 1'b1;

    // Run DCLK 312.5 ps after a CLK rising edge
    initial begin
        #(DCLK_DELAY_PS);
        forever begin
            dclk = 1'b1;
            #(DCLK_PERIOD_PS / 2.0) dclk = 1'b0;
            #(DCLK_PERIOD_PS / 2.0);
        end
    end

    // Calibrate after reset when asked
    // CAL rises on the falling DCLK edge after the first rising one. The time is counted in DCLK
    // rising edges from the CAL edge to the first edge that sees CAL_DONE.
    initial begin : calibration
        int periods;
        #0;
        if (calibrate) begin
            @(negedge dclk);
            cal = 1'b1;
            periods = 0;
            while (periods < CAL_LIMIT) begin
                @(posedge dclk);
                periods++;
                if (periods == 4)
                    cal = 1'b0;
                if (cal_done === 1'b1)
                    break;
            end
            if (cal_done !== 1'b1)
                $fatal(1, "iqmod_model_tb: calibration timed out after %0d DCLK periods", CAL_LIMIT);
            $display("cal_trim_i = %0d", $signed(trim_i));
            $display("cal_trim_q = %0d", $signed(trim_q));
            $display("cal_periods = %0d", periods);

            // The record starts a whole number of DCLK periods from time 0
            @(negedge dclk);
            start_ps = $realtime + DCLK_PERIOD_PS / 2.0 - DCLK_DELAY_PS;
        end
        codes_started = 1'b1;
    end

    // Change codes on falling DCLK edges
    // Code n is taken on the DCLK rising edge n after the record starts, and the last code is held.
    initial begin
        wait (codes_started);
        i_code = 7'(codes_i[0]);
        q_code = 7'(codes_q[0]);
        for (int n = 1; n < codes_i.size(); n++) begin
            @(negedge dclk);
            i_code = 7'(codes_i[n]);
            q_code = 7'(codes_q[n]);
        end
    end

    // Record the output of every model step
    // The model updates half a step off the CLK grid, so each value is read on the grid and written
    // with the time of the update that made it.
    initial begin : record
        integer file;
        wait (codes_started);
        file = $fopen(record_path, "w");
        if (file == 0)
            $fatal(1, "iqmod_model_tb: cannot open %s", record_path);
        $fdisplay(file, "time_s differential_v");
        for (longint k = 0; k < steps; k++) begin
            #(start_ps + (k + 1) * STEP_PS - $realtime);
            $fdisplay(file, "%.16e %.16e", (k + 0.5) * STEP, outp - outn);
        end
        $fdisplay(file, "end %0d", steps);
        $fclose(file);
        $finish;
    end

endmodule
