// Test register for ngspice d_cosim
`timescale 1ns / 1ps

module test_register_cosim (
    input  logic [3:0] din,
    output logic [5:0] dout
);

    logic [2:0] sel;

    // Pack the ports as one vector each, because the co-simulation reorders separate ports
    test_register register (
        .tck   (din[0]),
        .tdi   (din[1]),
        .tld   (din[2]),
        .trst_n(din[3]),
        .tdo   (dout[5]),
        .sel   (sel),
        .en    (dout[4:0])
    );

endmodule
