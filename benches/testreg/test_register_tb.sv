// Test register bench
`timescale 1ns / 1ps

module test_register_tb;

    localparam real HALF_PERIOD = 50.0;

    logic       tck = 1'b0;
    logic       tdi = 1'b0;
    logic       tld = 1'b0;
    logic       trst_n = 1'bx;
    logic       tdo;
    logic [2:0] sel;
    logic [4:0] en;

    int failures = 0;
    int checks = 0;

    test_register dut (.*);

    // Reference model of the outputs
    function automatic logic [4:0] expected_en(input logic [2:0] code);
        case (code)
            3'b001:  return 5'b00001;
            3'b010:  return 5'b00010;
            3'b011:  return 5'b00100;
            3'b100:  return 5'b01000;
            3'b101:  return 5'b10000;
            default: return 5'b00000;
        endcase
    endfunction

    task automatic check(input string what, input logic [7:0] got, input logic [7:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %s: got %b, expected %b at %0t", what, got, want, $time);
        end
    endtask

    task automatic pulse_clock();
        #HALF_PERIOD tck = 1'b1;
        #HALF_PERIOD tck = 1'b0;
    endtask

    // Shift a code in, most significant bit first, and check what comes out of tdo
    task automatic shift_code(input logic [2:0] code, input logic [2:0] previous);
        for (int k = 2; k >= 0; k--) begin
            tdi = code[k];
            check("tdo before shift", {7'b0, tdo}, {7'b0, previous[k]});
            pulse_clock();
        end
    endtask

    task automatic update();
        tld = 1'b1;
        pulse_clock();
        tld = 1'b0;
    endtask

    logic [2:0] code;
    logic [2:0] shifted;
    logic [2:0] held;
    int seed = 7919;

    initial begin
        $display("test register bench");

        // Reset opens every gate
        #10 trst_n = 1'b0;
        #100 check("sel after reset", {5'b0, sel}, 8'b0);
        check("en after reset", {3'b0, en}, 8'b0);
        trst_n = 1'b1;

        // Every code, then random codes from a fixed seed
        shifted = 3'b000;
        held = 3'b000;
        for (int n = 0; n < 200; n++) begin
            code = (n < 8) ? n[2:0] : 3'($urandom(seed));
            shift_code(code, shifted);
            shifted = code;
            check("outputs hold while shifting", {3'b0, en}, {3'b0, expected_en(held)});
            update();
            held = code;
            check("sel after update", {5'b0, sel}, {5'b0, code});
            check("en after update", {3'b0, en}, {3'b0, expected_en(code)});
            check("one-hot enables", {7'b0, $countones(en) <= 1}, 8'b1);
        end

        // Reset in the middle of a shift clears both stages
        shift_code(3'b101, shifted);
        tdi = 1'b1;
        #HALF_PERIOD tck = 1'b1;
        #(HALF_PERIOD / 2) trst_n = 1'b0;
        #(HALF_PERIOD / 2) tck = 1'b0;
        check("en during reset", {3'b0, en}, 8'b0);
        check("tdo during reset", {7'b0, tdo}, 8'b0);
        trst_n = 1'b1;
        update();
        check("en after reset and update", {3'b0, en}, 8'b0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
