// Bit 1 of y is a constant; without a tie cell it would be a port bit that no cell drives
module constant_port (input a, output [1:0] y);
    assign y = {1'b0, ~a};
endmodule
