// Test register reset test
`timescale 1ns / 1ps

module test_register_reset;

    logic       tck = 1'bx;
    logic       tdi = 1'bx;
    logic       tld = 1'bx;
    logic       trst_n = 1'bx;
    logic       tdo;
    logic [2:0] sel;
    logic [4:0] en;

    int unknown = 0;

    test_register dut (.*);

    // Power up with every input unknown, assert reset, then count outputs that are not 0 or 1
    initial begin
        $display("test register reset test");
        #1 trst_n = 1'b0;
        #100;
        foreach (sel[k]) if ($isunknown(sel[k])) unknown++;
        foreach (en[k]) if ($isunknown(en[k])) unknown++;
        if ($isunknown(tdo)) unknown++;
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
