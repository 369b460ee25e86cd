// One inverter drives all three bits of the output port y, so after synthesis the port's bits
// share one net, as the alternate port of iqmod_calibration does
module shared_port_net (input a, output [2:0] y);
    assign y = {3{~a}};
endmodule
