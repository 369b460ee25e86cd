// DAC switch decoder and registers

module iqmod_logic (
    input  logic        dclk,
    input  logic        rst_n,
    input  logic [6:0]  i_code,
    input  logic [6:0]  q_code,
    output logic [10:0] i_sw,
    output logic [10:0] q_sw
);

    localparam logic [10:0] MID_SCALE = 11'b000_1111_0000;

    // Split a code into unary MSB lines and binary LSB lines
    function automatic logic [10:0] decode(input logic [6:0] code);
        logic [6:0] unary;
        for (int k = 0; k < 7; k++)
            unary[k] = (code[6:4] > k[2:0]);
        return {unary, code[3:0]};
    endfunction

    // Register all switch lines on the DAC clock
    always_ff @(posedge dclk or negedge rst_n) begin
        if (!rst_n) begin
            i_sw <= MID_SCALE;
            q_sw <= MID_SCALE;
        end else begin
            i_sw <= decode(i_code);
            q_sw <= decode(q_code);
        end
    end

endmodule
