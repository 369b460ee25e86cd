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
    parameter real STEP    = 156.25e-12
);

    localparam real CLK_HALF_PS = 625.0;
    localparam real DCLK_PERIOD_PS = 10000.0;
    localparam real DCLK_DELAY_PS = 312.5;
    localparam real STEP_PS = STEP * 1.0e12;

    logic        clk = 1'b0;
    logic        dclk = 1'b0;
    logic        rst_n = 1'b1;
    logic [6:0]  i_code = 7'd0;
    logic [6:0]  q_code = 7'd0;
    wire  [10:0] i_sw;
    wire  [10:0] q_sw;
    real         outp;
    real         outn;

    integer codes_i[$];
    integer codes_q[$];
    string  codes_path;
    string  record_path;
    longint steps;

    iqmod_logic logic_block (
        .dclk(dclk), .rst_n(rst_n), .i_code(i_code), .q_code(q_code),
        .i_sw(i_sw), .q_sw(q_sw)
    );

    iqmod_model #(
        .V_LSB_I(V_LSB_I), .V_OS_I(V_OS_I), .V_LSB_Q(V_LSB_Q), .V_OS_Q(V_OS_Q),
        .F_DAC_I(F_DAC_I), .F_DAC_Q(F_DAC_Q),
        .K_I_RE(K_I_RE), .K_I_IM(K_I_IM), .K_Q_RE(K_Q_RE), .K_Q_IM(K_Q_IM),
        .CARRIER_RE(CARRIER_RE), .CARRIER_IM(CARRIER_IM),
        .F_SUM(F_SUM), .G_BUF(G_BUF), .V_CM(V_CM), .STEP(STEP)
    ) model (
        .clk(clk), .i_sw(i_sw), .q_sw(q_sw), .outp(outp), .outn(outn)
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

    // Change codes on falling DCLK edges
    // Code n is taken on the DCLK rising edge n, and the last code is held.
    initial begin
        #0;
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
        #0;
        file = $fopen(record_path, "w");
        if (file == 0)
            $fatal(1, "iqmod_model_tb: cannot open %s", record_path);
        $fdisplay(file, "time_s differential_v");
        for (longint k = 0; k < steps; k++) begin
            #((k + 1) * STEP_PS - $realtime);
            $fdisplay(file, "%.16e %.16e", (k + 0.5) * STEP, outp - outn);
        end
        $fdisplay(file, "end %0d", steps);
        $fclose(file);
        $finish;
    end

endmodule
