// Test register reset test
`timescale 1ns / 1ps

module test_register_reset;

    logic       tck = 1'bx;
    logic       tdi = 1'bx;
    logic       tld = 1'bx;
    logic       trst_n = 1'bx;
    logic [4:0] trim_pin = 5'b10000;
    logic       tdo;
    logic [4:0] sel;
    logic [4:0] trim;

    int unknown = 0;

    test_register dut (.*);

    // Power up with every tester input unknown and the static pins tied, then assert reset
    initial begin
        $display("test register reset test");
        #1 trst_n = 1'b0;
        #100;

        // Count outputs that are not 0 or 1
        foreach (sel[k]) if ($isunknown(sel[k])) unknown++;
        foreach (trim[k]) if ($isunknown(trim[k])) unknown++;
        if ($isunknown(tdo)) unknown++;
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
