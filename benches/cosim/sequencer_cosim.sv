// Vector wrapper of the sequencer for d_cosim.

`timescale 1ns / 1ps

// The ivlng bridge of ngspice 45 stalls on a port wider than 32 bits, so the outputs take two
// vectors; d_cosim lists them in declaration order, most significant bit first.
module sequencer_cosim (
    input  logic [3:0]  inputs,   // clkw, clkr, trig, start
    output logic [31:0] enables,  // we, csel
    output logic [8:0]  controls  // rsel, endout, ptr
);

  logic [15:0] we, csel;
  logic [3:0]  rsel, ptr;
  logic        endout;

  sequencer sequencer (
      .clkw  (inputs[3]),
      .clkr  (inputs[2]),
      .trig  (inputs[1]),
      .start (inputs[0]),
      .we    (we),
      .csel  (csel),
      .rsel  (rsel),
      .endout(endout),
      .ptr   (ptr)
  );

  assign enables  = {we, csel};
  assign controls = {rsel, endout, ptr};

endmodule
