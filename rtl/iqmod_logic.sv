// DAC switch decoder, registers and carrier calibration

module iqmod_logic (
    input  logic        dclk,
    input  logic        rst_n,
    input  logic [6:0]  i_code,
    input  logic [6:0]  q_code,
    output logic [10:0] i_sw,
    output logic [10:0] q_sw,
    input  logic        cal,
    input  logic        sb,
    input  logic        dec_i,
    input  logic        dec_q,
    output logic        cal_done,
    output logic [5:0]  trim_i,
    output logic [5:0]  trim_q,
    output logic        sense_en,
    output logic        sense_chop,
    output logic        sense_az,
    output logic        sense_strobe
);

    localparam logic [10:0] MID_SCALE = 11'b000_1111_0000;

    logic       cal_start;
    logic       cal_active;
    logic [6:0] alternate;
    logic [6:0] i_next;
    logic [6:0] q_next;

    // Split a code into unary MSB lines and binary LSB lines
    function automatic logic [10:0] decode(input logic [6:0] code);
        logic [6:0] unary;
        for (int k = 0; k < 7; k++)
            unary[k] = (code[6:4] > k[2:0]);
        return {unary, code[3:0]};
    endfunction

    // Choose the codes: the pins, Q inverted for the lower sideband, or 63 and 64 while calibrating
    iqmod_calibration calibration (
        .dclk(dclk), .rst_n(rst_n), .start(cal_start), .dec_i(dec_i), .dec_q(dec_q),
        .active(cal_active), .alternate(alternate), .done(cal_done), .trim_i(trim_i), .trim_q(trim_q),
        .chop(sense_chop), .az(sense_az), .strobe(sense_strobe)
    );
    assign sense_en = cal_active;
    assign i_next = cal_active ? alternate : i_code;
    assign q_next = cal_active ? alternate : (sb ? ~q_code : q_code);

    // Register all switch lines on the DAC clock
    always_ff @(posedge dclk or negedge rst_n) begin
        if (!rst_n) begin
            i_sw <= MID_SCALE;
            q_sw <= MID_SCALE;
        end else begin
            i_sw <= decode(i_next);
            q_sw <= decode(q_next);
        end
    end

    // Synchronise CAL and take its rising edge
    logic cal_meta, cal_sync, cal_last;
    always_ff @(posedge dclk or negedge rst_n) begin
        if (!rst_n) begin
            cal_meta <= 1'b0;
            cal_sync <= 1'b0;
            cal_last <= 1'b0;
        end else begin
            cal_meta <= cal;
            cal_sync <= cal_meta;
            cal_last <= cal_sync;
        end
    end
    assign cal_start = cal_sync & ~cal_last;

endmodule


// Sign-sign search of both trims at once
// A decision is two comparisons of 12 DCLK periods, CHOP low then high. Each decision moves both
// trims by the step of its table entry against the sign that the two comparisons agree on, and a
// tie holds a trim. The trims after the last decision are the result. The steps add up to 31, so a
// trim never leaves -32 to +31 and needs no clamp.
module iqmod_calibration (
    input  logic       dclk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       dec_i,
    input  logic       dec_q,
    output logic       active,
    output logic [6:0] alternate,
    output logic       done,
    output logic [5:0] trim_i,
    output logic [5:0] trim_q,
    output logic       chop,
    output logic       az,
    output logic       strobe
);

    localparam logic [3:0] LAST_DECISION = 4'd15;

    logic       sequence_clock;
    logic       capture_clock;
    logic       update_clock;
    logic [3:0] period;
    logic [3:0] decision;
    logic [1:0] chop_low;
    logic [1:0] chop_high;
    logic [5:0] next_i;
    logic [5:0] next_q;
    logic       update;

    // Step of each decision
    function automatic logic [2:0] step_size(input logic [3:0] index);
        case (index)
            4'd0:       return 3'd6;
            4'd1, 4'd2: return 3'd4;
            4'd3:       return 3'd3;
            4'd4, 4'd5: return 3'd2;
            default:    return 3'd1;
        endcase
    endfunction

    // Move a trim against a decision
    // A positive decision is (1, 0) from the two comparisons, a negative one (0, 1).
    function automatic logic [5:0] moved(input logic [5:0] trim, input logic with_chop_low,
                                         input logic with_chop_high, input logic [2:0] step);
        logic [5:0] change;
        change = {3'b0, step & {3{with_chop_low ^ with_chop_high}}};
        return trim + (with_chop_low ? -change : change);
    endfunction

    // Gate each register group to the edges that change it
    assign update = start | (active & chop & period == 4'd11);
    iqmod_clock_gate sequence_gate (.clk(dclk), .enable(active | start), .gated(sequence_clock));
    iqmod_clock_gate capture_gate (.clk(dclk), .enable(active & period == 4'd10), .gated(capture_clock));
    iqmod_clock_gate update_gate (.clk(dclk), .enable(update), .gated(update_clock));

    // Step through each comparison of 12 periods
    always_ff @(posedge sequence_clock or negedge rst_n) begin
        if (!rst_n) begin
            period <= 4'd0;
            chop <= 1'b0;
            strobe <= 1'b0;
        end else if (start) begin
            period <= 4'd0;
            chop <= 1'b0;
            strobe <= 1'b0;
        end else begin
            period <= period == 4'd11 ? 4'd0 : period + 4'd1;
            chop <= chop ^ (period == 4'd11);
            strobe <= (period == 4'd9);
        end
    end
    assign az = active & ~period[3];
    assign alternate = period[0] ? 7'd64 : 7'd63;

    // Take the comparators' decisions at the end of each strobe period
    always_ff @(posedge capture_clock or negedge rst_n) begin
        if (!rst_n) begin
            chop_low <= 2'b0;
            chop_high <= 2'b0;
        end else begin
            chop_low <= chop_high;
            chop_high <= {dec_i, dec_q};
        end
    end

    // Move the trims after each pair of comparisons
    assign next_i = moved(trim_i, chop_low[1], chop_high[1], step_size(decision));
    assign next_q = moved(trim_q, chop_low[0], chop_high[0], step_size(decision));
    always_ff @(posedge update_clock or negedge rst_n) begin
        if (!rst_n) begin
            active <= 1'b0;
            done <= 1'b0;
            decision <= 4'd0;
            trim_i <= 6'd0;
            trim_q <= 6'd0;
        end else if (start) begin
            active <= 1'b1;
            done <= 1'b0;
            decision <= 4'd0;
            trim_i <= 6'd0;
            trim_q <= 6'd0;
        end else begin
            decision <= decision + 4'd1;
            trim_i <= next_i;
            trim_q <= next_q;
            if (decision == LAST_DECISION) begin
                active <= 1'b0;
                done <= 1'b1;
            end
        end
    end

endmodule


// Integrated clock gate
// Synthesis takes the kit's latch-based cell. Simulation of the RTL uses the same latch and AND,
// with the gated edge in the same time step as DCLK so that no register sees a race.
module iqmod_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 gate_cell (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic open;
    always_latch
        if (!clk)
            open = enable;
    assign gated = clk & open;
`endif
endmodule
