// jabtrim test register
`timescale 1ns / 1ps

module test_register (
    input  logic       tck,
    input  logic       tdi,
    input  logic       tld,
    input  logic       trst_n,
    output logic       tdo,
    output logic [2:0] sel,
    output logic [4:0] en
);

    logic [2:0] shift;

    // Shift while tld is low
    always_ff @(posedge tck or negedge trst_n) begin
        if (!trst_n)
            shift <= 3'b000;
        else if (!tld)
            shift <= {shift[1:0], tdi};
    end

    assign tdo = shift[2];

    // Update the outputs while tld is high
    always_ff @(posedge tck or negedge trst_n) begin
        if (!trst_n)
            sel <= 3'b000;
        else if (tld)
            sel <= shift;
    end

    // Decode the mux enables before their own flops, so that they never glitch
    always_ff @(posedge tck or negedge trst_n) begin
        if (!trst_n)
            en <= 5'b00000;
        else if (tld)
            case (shift)
                3'b001:  en <= 5'b00001;
                3'b010:  en <= 5'b00010;
                3'b011:  en <= 5'b00100;
                3'b100:  en <= 5'b01000;
                3'b101:  en <= 5'b10000;
                default: en <= 5'b00000;
            endcase
    end

endmodule
