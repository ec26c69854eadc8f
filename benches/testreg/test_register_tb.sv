// Test register bench
`timescale 1ns / 1ps

module test_register_tb;

    localparam real HALF_PERIOD = 50.0;

    logic       tck = 1'b0;
    logic       tdi = 1'b0;
    logic       tld = 1'b0;
    logic       trst_n = 1'bx;
    logic [4:0] trim_pin = 5'b10000;
    logic       tdo;
    logic [4:0] sel;
    logic [4:0] trim;

    int failures = 0;
    int checks = 0;

    test_register dut (.*);

    // Expected state: the frame in force and what the next frame reads back
    logic [2:0] held_code = 3'b000;
    logic       held_en = 1'b0;
    logic [4:0] held_trim = 5'b00000;
    logic [8:0] readback = 9'b0;

    function automatic logic [4:0] expected_sel(input logic [2:0] code);
        case (code)
            3'b001:  return 5'b00001;
            3'b010:  return 5'b00010;
            3'b011:  return 5'b00100;
            3'b100:  return 5'b01000;
            3'b101:  return 5'b10000;
            default: return 5'b00000;
        endcase
    endfunction

    function automatic logic [8:0] frame(input logic [2:0] code, input logic enable, input logic [4:0] code_trim);
        return {code, enable, code_trim};
    endfunction

    task automatic check(input string what, input logic [8:0] got, input logic [8:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %s: got %b, expected %b at %0t", what, got, want, $time);
        end
    endtask

    // Compare every output with the frame in force
    task automatic check_outputs(input string what);
        check({what, ": sel"}, {4'b0, sel}, {4'b0, expected_sel(held_code)});
        check({what, ": trim"}, {4'b0, trim}, {4'b0, held_en ? held_trim : trim_pin});
        check({what, ": one-hot sel"}, {8'b0, $countones(sel) <= 1}, 9'b1);
    endtask

    task automatic pulse_clock();
        #HALF_PERIOD tck = 1'b1;
        #HALF_PERIOD tck = 1'b0;
    endtask

    // Shift a frame in, first bit first, and read the previous one back from tdo
    task automatic shift_frame(input logic [8:0] bits);
        logic [8:0] read;
        for (int k = 8; k >= 0; k--) begin
            tdi = bits[k];
            read[k] = tdo;
            pulse_clock();
            check_outputs("outputs hold while shifting");
        end
        check("read-back", read, readback);
    endtask

    // Load the shifted frame and note what it puts in force
    task automatic update(input logic [8:0] bits);
        tld = 1'b1;
        pulse_clock();
        tld = 1'b0;
        {held_code, held_en, held_trim} = bits;
        readback = {bits[8:5], bits[5] ? bits[4:0] : trim_pin};
        check_outputs("outputs after update");
    endtask

    task automatic load(input logic [8:0] bits);
        shift_frame(bits);
        update(bits);
    endtask

    // Assert trst_n and check that both stages clear and the override is released
    task automatic reset(input string what);
        trst_n = 1'b0;
        #1;
        held_code = 3'b000;
        held_en = 1'b0;
        held_trim = 5'b00000;
        readback = 9'b0;
        check_outputs(what);
        check({what, ": tdo"}, {8'b0, tdo}, 9'b0);
    endtask

    logic [8:0] bits;
    int seed = 7919;

    initial begin
        $display("test register bench");

        // Power-up reset
        #10 reset("reset at power-up");
        #100 trst_n = 1'b1;

        // Every mux code with the override off, the pins moving in between
        $display("every mux code, override off");
        for (int code = 0; code < 8; code++) begin
            load(frame(code[2:0], 1'b0, 5'($urandom(seed))));
            trim_pin = 5'($urandom(seed));
            #10 check_outputs("pins followed with the override off");
        end

        // Every trim code through the override, while the pins move
        $display("every trim code, override on");
        for (int code = 0; code < 32; code++) begin
            load(frame(3'($urandom(seed)), 1'b1, code[4:0]));
            trim_pin = ~code[4:0];
            #10 check_outputs("pins ignored with the override on");
        end

        // Release the override from the register
        $display("override released by a frame");
        load(frame(3'b001, 1'b0, 5'b11111));
        trim_pin = 5'b01010;
        #10 check_outputs("pins followed again");

        // Random frames and pins from a fixed seed
        $display("random frames");
        for (int n = 0; n < 300; n++) begin
            trim_pin = 5'($urandom(seed));
            load(9'($urandom(seed)));
        end

        // Reset in the middle of a shift, clock low, with the override on
        $display("reset in the middle of a shift");
        load(frame(3'b011, 1'b1, 5'b00111));
        for (int k = 8; k >= 5; k--) begin
            tdi = 1'b1;
            pulse_clock();
        end
        reset("reset between clock pulses");
        #HALF_PERIOD trst_n = 1'b1;
        shift_frame(frame(3'b101, 1'b1, 5'b11001));
        update(frame(3'b101, 1'b1, 5'b11001));

        // Reset while the clock is high, then an update of the cleared shift stage
        shift_frame(frame(3'b010, 1'b0, 5'b10101));
        tdi = 1'b1;
        #HALF_PERIOD tck = 1'b1;
        #(HALF_PERIOD / 2) reset("reset with the clock high");
        #(HALF_PERIOD / 2) tck = 1'b0;
        check_outputs("after the clock falls in reset");
        trst_n = 1'b1;
        update(9'b0);
        load(frame(3'b001, 1'b0, 5'b00000));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
