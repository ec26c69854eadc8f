// Test register for ngspice d_cosim
`timescale 1ns / 1ps

module test_register_cosim (
    input  logic [8:0]  din,
    output logic [10:0] dout
);

    logic [4:0] trim;

    // Pack the ports as one vector each, because the co-simulation reorders separate ports
    test_register register (
        .tck     (din[0]),
        .tdi     (din[1]),
        .tld     (din[2]),
        .trst_n  (din[3]),
        .trim_pin(din[8:4]),
        .tdo     (dout[5]),
        .sel     (dout[4:0]),
        .trim    (trim)
    );

    // Send trim[4] inverted, because d_cosim holds every output at 0 for the
    // operating point, and the deck inverts it back so that the core starts
    // at the middle code 10000
    assign dout[10:6] = {~trim[4], trim[3:0]};

endmodule
