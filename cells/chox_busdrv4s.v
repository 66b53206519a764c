// Functional model of chox_busdrv4s, the thick-oxide bus driver of four tapered inverter stages.
`timescale 1ns/1ps

module chox_busdrv4s (
    input A,
    output X
`ifdef USE_POWER_PINS
  , inout VPWR
  , inout VGND
`endif
);

    assign X = A;

endmodule
