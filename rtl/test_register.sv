// jabtrim test register
`timescale 1ns / 1ps

module test_register (
    input  logic       tck,
    input  logic       tdi,
    input  logic       tld,
    input  logic       trst_n,
    input  logic [4:0] trim_pin,
    output logic       tdo,
    output logic [4:0] sel,
    output logic [4:0] trim
);

    logic [8:0] shift;
    logic       trim_en;
    logic [4:0] trim_code;

    // Frame fields, mux code first
    logic [2:0] shift_sel;
    logic       shift_trim_en;
    logic [4:0] shift_trim;
    assign {shift_sel, shift_trim_en, shift_trim} = shift;

    // Shift while tld is low
    // An update also loads the trim code then in force into the shift stage,
    // so that the next frame reads the static pins back when the override is off.
    // The pins are sampled without a synchroniser, because they are static while
    // a frame is loaded.
    always_ff @(posedge tck or negedge trst_n) begin
        if (!trst_n)
            shift <= '0;
        else if (!tld)
            shift <= {shift[7:0], tdi};
        else if (!shift_trim_en)
            shift[4:0] <= trim_pin;
    end

    assign tdo = shift[8];

    // Decode the mux enables before their own flops, so that they never glitch
    always_ff @(posedge tck or negedge trst_n) begin
        if (!trst_n)
            sel <= '0;
        else if (tld)
            case (shift_sel)
                3'b001:  sel <= 5'b00001;
                3'b010:  sel <= 5'b00010;
                3'b011:  sel <= 5'b00100;
                3'b100:  sel <= 5'b01000;
                3'b101:  sel <= 5'b10000;
                default: sel <= 5'b00000;
            endcase
    end

    // Hold the override
    always_ff @(posedge tck or negedge trst_n) begin
        if (!trst_n) begin
            trim_en <= 1'b0;
            trim_code <= '0;
        end else if (tld) begin
            trim_en <= shift_trim_en;
            trim_code <= shift_trim;
        end
    end

    // The static pins pass straight through while the override is off
    assign trim = trim_en ? trim_code : trim_pin;

endmodule
