// Functional model of chox_and4a, the thick-oxide 4-input AND.
`timescale 1ns/1ps

module chox_and4a (
    input A,
    input B,
    input C,
    input D,
    output X
`ifdef USE_POWER_PINS
  , inout VPWR
  , inout VGND
`endif
);

    assign X = A & B & C & D;

endmodule
