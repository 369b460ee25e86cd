// Switch logic testbench
`timescale 1ns / 1ps

module iqmod_logic_tb;

    logic        dclk = 1'b0;
    logic        rst_n;
    logic [6:0]  i_code;
    logic [6:0]  q_code;
    wire  [10:0] i_sw;
    wire  [10:0] q_sw;

    integer failures = 0;
    integer reset_unknowns = 0;
    integer checks = 0;

    iqmod_logic dut (
        .dclk(dclk), .rst_n(rst_n), .i_code(i_code), .q_code(q_code),
        .i_sw(i_sw), .q_sw(q_sw)
    );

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

        // Play the full-scale tone
        for (int n = 0; n < 16; n++) begin
            real phase;
            phase = 2.0 * 3.14159265358979 * n / 8.0 + 3.14159265358979 / 8.0;
            cycle(7'($rtoi(63.5 + 63.5 * $cos(phase) + 0.5)), 7'($rtoi(63.5 + 63.5 * $sin(phase) + 0.5)));
        end

        // Reset in mid-stream returns to mid-scale
        #2 rst_n = 1'b0;
        #4 count_unknowns("in mid-stream");

        $display("%0d code checks", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
